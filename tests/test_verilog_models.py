import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEHAVIOUR = ROOT / "warden" / "char" / "behaviour"
MODELS = [BEHAVIOUR / "DOM_OR2.v", BEHAVIOUR / "SDOM_OR2.v"]
BENCH = ROOT / "tests" / "cases" / "verilog_models.v"

STEP = re.compile(r"(PASS|FAIL) (\d+) \S.*")
DONE = re.compile(r"DONE (\d+) (\d+)")

# the view of finding 11 in the design review, which drops Y as soon as the inputs fall
LATCH_VIEW = """
module SDOM_OR2 (A, B, CLK, Y);
  input A, B, CLK;
  output Y;
  reg Y;
  reg N_DYN = 1'b1;

  always @(CLK or A or B) begin
    N_DYN = !(CLK && (A || B));
    if (CLK)
      Y = A || B;
  end
endmodule
"""


class BenchError(Exception):
    pass


def simulate(sources, folder):
    """The bench's printout, from iverilog and vvp."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    compiled = folder / "bench.vvp"
    words = ["iverilog", "-g2001", "-Wall", "-o", str(compiled), *map(str, sources)]
    run = subprocess.run(words, capture_output=True, text=True)
    if run.returncode or run.stderr.strip():
        raise BenchError(f"iverilog failed with {run.returncode}: {run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    if run.returncode or run.stderr.strip():
        raise BenchError(f"vvp failed with {run.returncode}: {run.stderr.strip()}")
    return run.stdout


def judge(output):
    """The number of steps, where every step printed PASS in order and DONE agrees."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the bench printed nothing")
    done = DONE.fullmatch(lines[-1])
    if not done:
        raise BenchError(f"the bench did not finish; last line {lines[-1]!r}")
    steps = [STEP.fullmatch(line) for line in lines[:-1]]
    if not all(steps):
        raise BenchError(f"unreadable line {lines[steps.index(None)]!r}")
    numbers = [int(found[2]) for found in steps]
    if numbers != list(range(1, len(numbers) + 1)):
        raise BenchError(f"steps out of order: {numbers}")
    if not numbers or int(done[1]) != len(numbers):
        raise BenchError(f"DONE counts {done[1]} steps, {len(numbers)} printed")
    failed = [found[0] for found in steps if found[1] == "FAIL"]
    if failed or int(done[2]):
        raise BenchError(f"{done[2]} mismatches:\n" + "\n".join(failed))
    return len(numbers)


def test_models_follow_table(tmp_path):
    assert judge(simulate([*MODELS, BENCH], tmp_path)) == 24


def test_latch_view_fails_after_falling_input(tmp_path):
    model = tmp_path / "SDOM_OR2.v"
    model.write_text(LATCH_VIEW)
    with pytest.raises(BenchError, match=r"mismatches:\nFAIL \d+ A falls in evaluation:"):
        judge(simulate([MODELS[0], model, BENCH], tmp_path))


@pytest.mark.parametrize("output", [
    "",
    "\n\n",
    "Segmentation fault\n",
    "PASS 1 power-up\nPASS 2 precharge\n",
    "PASS 1 power-up\nPASS 2 precharge\nDONE 3 0\n",
    "PASS 1 power-up\nPASS 3 precharge\nDONE 2 0\n",
    "PASS 1 power-up\nFAIL 2 precharge: Y=1\nDONE 2 0\n",
    "PASS 1 power-up\nPASS 2 precharge\nDONE 2 1\n",
    "PASS 1 power-up\nVCD warning\nDONE 1 0\n",
    "DONE 0 0\n",
    "PASS 1 power-up\nDONE 1 0\nPASS 2 precharge\n",
])
def test_bad_output_fails(output):
    with pytest.raises(BenchError):
        judge(output)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text("module DOM_OR2 (A, B, CLK, Y);\n  input A B;\nendmodule\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        simulate([broken, MODELS[1], BENCH], tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog is not on PATH"):
        simulate([*MODELS, BENCH], tmp_path)
