from restia.cli import main

raise SystemExit(main())
