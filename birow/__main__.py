from birow.cli import main
import sys
sys.exit(main())
