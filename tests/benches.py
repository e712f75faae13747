import pytest


def built(root, path):
    if not (root / path).is_file():
        pytest.fail(f"{path} is missing: run make netlist first")
    return root / path


def control_block(deck):
    """The one .control block of a built bench, with its .control and .endc lines."""
    lines = deck.read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        pytest.fail(f"{deck} does not hold one .control block")
    return "\n".join(lines[starts[0]:ends[0] + 1]) + "\n"
