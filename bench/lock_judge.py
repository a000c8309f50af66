"""Lock judgement of a closed-loop run"""

import numpy as np

from measure import MeasureError

WINDOW_UPDATES = 16
PHASE_BOUND_STEPS = 3


def reversals(codes):
    """Indices of the codes where the code's direction of travel turns."""
    steps = np.diff(np.asarray(codes, int))
    moving = np.nonzero(steps)[0]
    turns = moving[1:][np.sign(steps[moving[1:]]) != np.sign(steps[moving[:-1]])]
    return turns + 1


def window_start(codes, lock, minimum=WINDOW_UPDATES):
    """First update of the judged window: the last minimum updates, or back to the second last reversal in lock.

    The window reaches back no further than the start of the last run of lock, since the reversal that declares
    lock falls on its first update.
    """
    count = len(codes)
    start = max(count - minimum, 0)
    high = int(np.argmax(~lock[::-1])) if not lock.all() else count
    in_lock = [index for index in reversals(codes) if index >= count - high]
    if len(in_lock) >= 2:
        start = min(start, max(in_lock[-2] - 1, count - high))
    return start


def judge(codes, lock, late, phase_times, phase_errors, update_times, code_step, minimum=WINDOW_UPDATES):
    """Whether a run ends in lock, with each part of the judgement.

    codes, lock and late are sampled once per update at update_times, and phase_errors are fb against ref at
    phase_times (s). code_step is the loop delay's step per code at the lock point (s). The run is locked when,
    over the window, lock stays high, the decisions go both ways, the code spans at most one code over the window
    and since the last reversal, and the mean phase error stays within PHASE_BOUND_STEPS code steps.
    """
    codes = np.asarray(codes)
    lock, late = np.asarray(lock), np.asarray(late)
    update_times = np.asarray(update_times, float)
    phase_times, phase_errors = np.asarray(phase_times, float), np.asarray(phase_errors, float)

    # Check the inputs
    count = len(codes)
    if count == 0 or not len(lock) == len(late) == len(update_times) == count:
        raise MeasureError(f"codes, lock, late and update times differ in length or are empty "
                           f"({count}, {len(lock)}, {len(late)}, {len(update_times)})")
    if len(phase_times) != len(phase_errors):
        raise MeasureError("phase times and errors differ in length")
    if not (np.all(np.isfinite(update_times)) and np.all(np.isfinite(phase_errors)) and np.isfinite(code_step)):
        raise MeasureError("a time, phase error or code step is not finite")
    if code_step <= 0:
        raise MeasureError(f"the code step {code_step} is not positive")
    if np.any(np.diff(update_times) <= 0):
        raise MeasureError("update times do not rise")
    if count < minimum:
        raise MeasureError(f"only {count} updates, fewer than the {minimum} of the window")
    lock, late = lock.astype(bool), late.astype(bool)

    # Take the window
    start = window_start(codes, lock, minimum)
    window = slice(start, count)
    every_turn = reversals(codes)
    turns = [index for index in every_turn if index >= start]
    after = codes[min(start, every_turn[-1] - 1):] if len(every_turn) else codes[window]
    span = int(after.max() - after.min())
    inside = (phase_times >= update_times[start]) & (phase_times <= update_times[-1])
    if inside.sum() < 4:
        raise MeasureError(f"only {inside.sum()} phase errors inside the window")
    phase = float(np.mean(phase_errors[inside]))
    bound = PHASE_BOUND_STEPS * code_step

    # Judge each part
    parts = {"lock_held": bool(lock[window].all()),
             "both_ways": bool(late[window].any() and not late[window].all()),
             "span_ok": span <= 1,
             "phase_ok": abs(phase) <= bound}
    return {"locked": int(all(parts.values())),
            "window_updates": count - start,
            "window_reversals": len(turns),
            "hold_code_span": span,
            "late_share": float(late[window].mean()),
            "arbiter_phase_error_ps": phase * 1e12,
            "arbiter_phase_bound_ps": bound * 1e12,
            **{name: int(value) for name, value in parts.items()}}


def report(found):
    """Print the judgement part by part."""
    print(f"lock judged over the last {found['window_updates']} updates ({found['window_reversals']} reversals): "
          f"lock held {found['lock_held']}, decisions both ways {found['both_ways']} "
          f"({100 * found['late_share']:.0f}% late), code span after the last reversal {found['hold_code_span']} "
          f"(at most 1: {found['span_ok']}), arbiter phase error {found['arbiter_phase_error_ps']:.2f} ps "
          f"(within {found['arbiter_phase_bound_ps']:.2f} ps: {found['phase_ok']}); locked {found['locked']}", flush=True)
