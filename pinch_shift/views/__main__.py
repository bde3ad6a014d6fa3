import sys

from pinch_shift.views import main

sys.exit(main())
