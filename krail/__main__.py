from krail.cli import main

raise SystemExit(main())
