import sys
from pathlib import Path
from string import Template

from apex_spread.cli import guarded
from apex_spread.runner import Deck, Runner

DECKS = Path(__file__).parent / "decks"


def run(build: Path, slow: int, window: str) -> int:
    quick = Deck(Template((DECKS / "rc.sp").read_text()).substitute(window="6e-9", tail=""), "rc", 1)
    ladder = Template((DECKS / "slow_ladder.sp").read_text())
    ladders = [Deck(ladder.substitute(variant=index, window=window), f"ladder {index}", 1)
               for index in range(slow)]
    runner = Runner(build, jobs=1 + slow, progress_stream=None)
    print(runner.run([quick], "first round").summary(), flush=True)
    print(runner.run([quick, *ladders], "second round").summary(), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(guarded(lambda: run(Path(sys.argv[1]), int(sys.argv[2]), sys.argv[3])))
