# jelsa entry point

from jelsa.cli import main

raise SystemExit(main())
