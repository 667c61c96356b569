import json
import sys
from pathlib import Path

from apex_spread.ngspice import Ngspice
from apex_spread.worker import split_deck


def model_of(spice: Ngspice, device: str) -> str:
    # showmod cuts a model name at 21 characters, so this serves devices of short instance names only
    spice.output.clear()
    spice.command(f"showmod {device} : lint")
    for line in spice.output:
        words = line.split()
        if len(words) == 3 and words[:2] == ["stdout", "model"]:
            return words[2]
    raise SystemExit(f"ngspice names no model for {device}")


def main(deck: Path, names: list[str]) -> int:
    text = deck.read_text()
    circuit = split_deck(text)[0] if ".control" in text.lower() else text.splitlines()
    spice = Ngspice()
    for setting in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
        spice.command(setting)
    spice.circuit(circuit)
    spice.command("op")

    # @device[parameter] is read as it stands, model:device[parameter] from the device's own model card
    values = {}
    for name in names:
        if name.startswith("model:"):
            device, parameter = name[len("model:"):].rstrip("]").split("[")
            values[name] = float(spice.array(f"@{model_of(spice, device)}[{parameter}]")[0])
        else:
            values[name] = float(spice.array(name)[0])
    print(json.dumps(values))
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]), sys.argv[2:]))
