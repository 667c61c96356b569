import sys
from pathlib import Path

from apex_spread.worker import main

# fails the first attempt of every deck, then runs it
marker = Path(sys.argv[1]).parent.parent / (Path(sys.argv[1]).parent.name.split("-")[0] + ".failed-once")
if not marker.exists():
    marker.write_text("first attempt failed on purpose\n")
    sys.exit(3)
sys.exit(main(sys.argv[1:]))
