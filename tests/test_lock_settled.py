"""The closed loop's stop against the lock judge"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import lock_judge  # noqa: E402
import vastdeskew  # noqa: E402

TESTBENCH = """`timescale 1ps/1ps
module tb;
  reg sample = 1, rst_n = 0, lock = 0, late = 0;
  reg [9:0] code = 0;
  reg [11:0] rows [0:4095];
  integer count, index;
  wire settled;
  lock_settled #(.WINDOW(%d)) judge(.sample(sample), .rst_n(rst_n), .code(code), .lock(lock), .late(late), .settled(settled));
  initial begin
    $readmemh("rows.hex", rows);
    count = %d;
    #5 rst_n = 1;
    for (index = 0; index < count; index = index + 1) begin
      {lock, late, code} = rows[index];
      #10 sample = 0;
      #1 $display("%%0d %%0d", index, settled);
      #9 sample = 1;
    end
    $finish;
  end
endmodule
"""


def judged_by_python(codes, lock, late):
    """The judge's hold, decisions and span parts for every prefix of the updates."""
    passes = []
    for count in range(1, len(codes) + 1):
        if count < lock_judge.WINDOW_UPDATES:
            passes.append(0)
            continue
        times = np.arange(count) * 1e-9
        found = lock_judge.judge(codes[:count], lock[:count], late[:count], times, np.zeros(count), times, 1e-12)
        passes.append(int(found["lock_held"] and found["both_ways"] and found["span_ok"]))
    return passes


def judged_by_verilog(folder, codes, lock, late):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on the path")
    folder.mkdir(parents=True, exist_ok=True)
    rows = [(int(l) << 11) | (int(d) << 10) | int(c) for c, l, d in zip(codes, lock, late)]
    (folder / "rows.hex").write_text("\n".join(f"{row:03x}" for row in rows) + "\n")
    (folder / "judge.v").write_text(vastdeskew.LOCK_SETTLED)
    (folder / "tb.v").write_text(TESTBENCH % (lock_judge.WINDOW_UPDATES, len(codes)))
    subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "judge.v", "tb.v"], cwd=folder, check=True)
    text = subprocess.run(["vvp", "tb.vvp"], cwd=folder, capture_output=True, text=True, check=True).stdout
    values = [line.split() for line in text.splitlines() if line.strip() and line.split()[0].isdigit()]
    if len(values) != len(codes):
        raise AssertionError(f"the testbench printed {len(values)} updates of {len(codes)}")
    return [int(value[1]) for value in values]


def sequence(text):
    """Codes with L marking lock, as the trajectories print them."""
    words = text.split()
    return np.array([int(word.rstrip("L")) for word in words]), np.array([word.endswith("L") for word in words])


# The worst seed at tt in the sign-off run of commit f949e60, which the judge passed
PASSED = ("327 327 327 327 327 327 327 335 343 351 359 367 375 383 391 399 407 415 423 431 439 447 427 427 427 427 "
          "428 429 430 431 432 433 434 435 436 435 434 433 434L 434L 434L 434L 434L 435L 435L 435L 435L 435L 435L "
          "435L 435L 434L 434L 434L 434L")
# A loop that declared lock at 576 and walked to 574 inside the window, which the judge failed
WALKED = ("458 458 458 458 458 458 458 466 474 482 490 498 506 514 522 530 538 546 554 562 570 578 586 566 566 566 "
          "566 567 568 569 570 571 572 573 574 575 576 575 576L 576L 576L 576L 576L 575L 575L 575L 575L 575L 575L "
          "575L 575L 574L 574L 574L 574L")


def alternating(count):
    return np.arange(count) % 3 == 0


def test_a_settled_loop_stops_where_the_judge_first_passes(tmp_path):
    codes, lock = sequence(PASSED)
    late = alternating(len(codes))
    python = judged_by_python(codes, lock, late)
    verilog = judged_by_verilog(tmp_path / "passed", codes, lock, late)
    print("python ", python)
    print("verilog", verilog)
    assert verilog == python
    assert python[-1] == 1 and python.index(1) >= 38 + lock_judge.WINDOW_UPDATES - 1


def test_a_walking_loop_does_not_stop(tmp_path):
    codes, lock = sequence(WALKED)
    late = alternating(len(codes))
    python = judged_by_python(codes, lock, late)
    verilog = judged_by_verilog(tmp_path / "walked", codes, lock, late)
    assert verilog == python
    assert not any(verilog)


def test_a_settled_loop_with_one_way_decisions_does_not_stop(tmp_path):
    codes, lock = sequence(PASSED)
    late = np.zeros(len(codes), bool)
    verilog = judged_by_verilog(tmp_path / "one_way", codes, lock, late)
    assert not any(verilog)


def test_random_walks_agree_with_the_judge_at_every_update(tmp_path):
    generator = np.random.default_rng(7)
    passes = 0
    for case in range(16):
        steps = generator.choice([-1, 0, 0, 0, 0, 0, 0, 1], size=80)
        codes = np.clip(500 + np.cumsum(steps), 0, 1023)
        lock = np.zeros(80, bool)
        lock[generator.integers(10, 40):] = True
        lock[generator.integers(40, 80)] = generator.random() < 0.3
        late = generator.random(80) < generator.choice([0.05, 0.5, 0.95])
        python = judged_by_python(codes, lock, late)
        verilog = judged_by_verilog(tmp_path / f"walk{case}", codes, lock, late)
        assert verilog == python, f"case {case}"
        passes += sum(python)
    assert passes > 50
