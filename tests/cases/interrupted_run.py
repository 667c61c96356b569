import sys
from pathlib import Path
from string import Template

from apex_spread.cli import guarded
from apex_spread.runner import Deck, Runner

DECKS = Path(__file__).parent / "decks"


def run(build: Path, slow: int) -> int:
    quick = Template((DECKS / "rc.sp").read_text()).substitute(window="6e-9", tail="")
    ladder = Template((DECKS / "slow_ladder.sp").read_text())
    decks = [Deck(quick, "rc", 1)] + [Deck(ladder.substitute(variant=index), f"ladder {index}", 1)
                                      for index in range(slow)]
    outcome = Runner(build, jobs=len(decks), progress_stream=None).run(decks, "interruption check")
    print(outcome.summary())
    return 0


if __name__ == "__main__":
    sys.exit(guarded(lambda: run(Path(sys.argv[1]), int(sys.argv[2]))))
