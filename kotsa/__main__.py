from kotsa.cli import main

raise SystemExit(main())
