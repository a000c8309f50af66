"""Model rows at one corner"""

from model.plant import Curve, fold, latency
from model.runner import ModelError, run_cases

SLOW = 1 / 2.4e9
FAST = 1 / 3.2e9
COLD_CAP = 4096
RELOCK_CAP = 256
FALLBACK_CAP = 1024
SEARCH_TOP = 975
PHASES = 16


def cold_phases(params):
    """Start phases at 2.4 GHz: an even spread over one period, then the zero crossing at code 1023 and at
    the top of the rejected band, each with 2 ps either side."""
    curve = Curve(params)
    phases = [fold(-SLOW / 2 + (index + 0.5) * SLOW / PHASES, SLOW) for index in range(PHASES)]
    at_top = params.arbiter_offset
    at_band = fold(params.arbiter_offset - (curve.loop_at(SEARCH_TOP) - curve.loop_at(1023)), SLOW)
    for center in (at_top, at_band):
        phases += [fold(center + offset, SLOW) for offset in (-2e-12, 0.0, 2e-12)]
    return phases


def lock_point(params, period):
    """The lock point that the search accepts first, as (code, whole periods in the loop delay), or None."""
    curve = Curve(params)
    points = [code for code in curve.crossings(period, params.arbiter_offset) if code <= SEARCH_TOP]
    if not points:
        return None
    return points[0], round(curve.loop(points[0], params.vdd) / period)


def acceptable(params, phase, period):
    """True when the settled curve, shifted to a start phase, has a lock point that the search accepts."""
    curve = Curve(params)
    curve.shift = fold(phase - curve.loop(1023, params.vdd), period)
    return any(code <= SEARCH_TOP for code in curve.crossings(period, params.arbiter_offset))


def checked(results):
    for result in results:
        if result.get("error"):
            raise ModelError(f"case {result['name']} failed to run: {result['error']}")
    return {result["name"]: result for result in results}


def model_rows(params, folder):
    """Run the model's rows at one corner and return their figures."""
    figures = {}

    # Latency and lock point at each frequency
    for label, period in (("", FAST), ("_2g4", SLOW)):
        point = lock_point(params, period)
        figures[f"model_lock_points{label}"] = 0 if point is None else 1
        if point is not None:
            figures[f"model_lock_code{label}"] = point[0]
            figures[f"model_lock_periods{label}"] = point[1]
            figures[f"model_latency_updates{label}"] = latency(params, point[1], period)
    if "model_lock_code" not in figures:
        raise ModelError(f"no lock point below code {SEARCH_TOP} at 3.2 GHz, so relock and ripple can't run")
    code = figures["model_lock_code"]
    figures["model_line_range_ps"] = Curve(params).range() * 1e12

    # Cases
    phases = cold_phases(params)
    cases = [{"name": f"cold_{index:02d}", "kind": "cold_lock", "period": SLOW, "phase": phase, "max_cycles": COLD_CAP}
             for index, phase in enumerate(phases)]
    cases += [{"name": f"relock_{name}", "kind": "relock", "period": FAST, "drift_codes": drift, "max_cycles": RELOCK_CAP}
              for name, drift in (("up", 8), ("down", -8))]
    cases.append({"name": "ripple", "kind": "ripple", "period": FAST, "ripple_peak": 0.020, "ripple_hz": 10e6,
                  "ripple_periods": 3})
    drift = 200 if code + 200 <= SEARCH_TOP else -200
    cases.append({"name": "fallback", "kind": "standby_fallback", "period": FAST, "drift_codes": drift,
                  "max_cycles": FALLBACK_CAP * 4})
    short_range = 0.75 * SLOW
    cases.append({"name": "short_line", "kind": "short_line", "period": SLOW, "range": short_range,
                  "phase": params.arbiter_offset + (SLOW - short_range) / 2, "max_cycles": 2 * COLD_CAP})
    results = checked(run_cases(params, cases, folder))
    figures["model_cases_cpu_s"] = run_cases.cpu_seconds

    figures |= cold_figures(phases, results)
    figures["cold_lock_no_point_phases"] = sum(not acceptable(params, phase, SLOW) for phase in phases)
    figures |= relock_figures(results)

    # Ripple: the output's peak to peak with ripple less that without
    result = results["ripple"]
    figures["ripple_jitter_pp_ps"] = result["added_pp"] * 1e12
    figures["ripple_output_pp_ps"] = result["output_error_pp"] * 1e12
    figures["ripple_quiet_pp_ps"] = result["output_error_pp_quiet"] * 1e12
    figures["ripple_lock_held"] = 1 if result["lock_held"] else 0

    # Standby drift past relock, then the line too short
    result = results["fallback"]
    figures["standby_fallback_cycles"] = result["fallback_cycles"] if result["fallback_cycles"] is not None \
        else FALLBACK_CAP * 4
    figures["standby_fallback_updates"] = result["fallback_updates"] if result["fallback_updates"] is not None \
        else FALLBACK_CAP
    figures["standby_fallback_relocked"] = 1 if result["locked"] else 0
    result = results["short_line"]
    figures["short_line_lock_claims"] = result["lock_claimed"]
    figures["short_line_search_fail"] = 1 if result["search_fail_seen"] else 0
    return figures


def cold_figures(phases, results):
    """Cold lock cycles per phase and the worst; a phase that did not lock counts as the cap."""
    figures = {}
    worst = 0
    unlocked = 0
    for index, phase in enumerate(phases):
        result = results[f"cold_{index:02d}"]
        cycles = result["cycles"] if result["locked"] else COLD_CAP
        unlocked += 0 if result["locked"] else 1
        figures[f"cold_lock_cycles_phase{index:02d}"] = cycles
        figures[f"cold_lock_start_ps_phase{index:02d}"] = phase * 1e12
        worst = max(worst, cycles)
    figures["cold_lock_cycles"] = worst
    figures["cold_lock_unlocked_phases"] = unlocked
    figures["cold_lock_phases"] = len(phases)
    return figures


def relock_figures(results):
    """Relock cycles after the drift each way and the worst; no relock, or a full start-up, counts as the cap."""
    figures = {}
    for name in ("up", "down"):
        result = results[f"relock_{name}"]
        cycles = result["cycles"] if result["locked"] and not result["fell_back"] else RELOCK_CAP
        figures[f"relock_cycles_{name}"] = cycles
    figures["relock_cycles"] = max(figures["relock_cycles_up"], figures["relock_cycles_down"])
    return figures
