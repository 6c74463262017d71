"""Run a bench's own measurement block on a stand-in circuit with known signals."""
import pathlib
import re
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent


def control_block(bench):
    """The .control ... .endc block of a bench deck, as written."""
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"{bench} has no .control block")
    return match.group(0)


def run(bench, stand_in, timeout=120):
    """Run the bench's measurements on stand_in and return the printed figures."""
    deck = "* stand-in for " + bench + "\n" + stand_in + "\n" + control_block(bench) + ".end\n"
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "deck.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                              cwd=folder, timeout=timeout)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited {done.returncode}:\n{output}")
    figures = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", output, re.MULTILINE):
        figures[name] = float(value)
    return figures, output
