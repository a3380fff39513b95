from icspark.cli import main

raise SystemExit(main())
