from gonsa.cli import main

raise SystemExit(main())
