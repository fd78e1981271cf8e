import math

from sizing import limits
from sizing.report_tables import corner_table, number


def fault_table(predictions):
    rows = (
        ("gain_db", "gain, sound design", "dB"),
        ("fault_l5_gain_db", "gain with L of M5 halved", "dB"),
        ("w4_p_mhz", "w4 of aux_p, sound design", "MHz"),
        ("fault_p_w4_mhz", "w4 of aux_p without its compensation", "MHz"),
        ("fault_p_position", "w4_position of aux_p without its compensation", ""),
        ("fault_p_aux_pm_deg", "phase margin of the aux_p loop without its compensation", "deg"),
        ("fault_p_pm_deg", "main phase margin without the aux_p compensation, none where the loop gain "
         "falls through 1 more than once", "deg"),
        ("fault_p_growth_per_us", "fastest growing mode at unity feedback without the aux_p compensation", "1/us"),
        ("fault_p_settle_ns", "settling without the aux_p compensation", "ns"),
        ("fault_n_w4_mhz", "w4 of aux_n without its compensation", "MHz"),
        ("fault_n_position", "w4_position of aux_n without its compensation", ""),
        ("fault_n_aux_pm_deg", "phase margin of the aux_n loop without its compensation", "deg"),
        ("fault_n_pm_deg", "main phase margin without the aux_n compensation, none where the loop gain "
         "falls through 1 more than once", "deg"),
        ("fault_n_growth_per_us", "fastest growing mode at unity feedback without the aux_n compensation", "1/us"),
        ("fault_n_settle_ns", "settling without the aux_n compensation", "ns"),
    )
    return corner_table(predictions, ("Figure", "Unit"), rows)


def faults_text(predictions):
    lines = []
    caught = [prediction.corner for prediction in predictions
              if limits.fails(prediction, "fault_l5_gain_db", limits.LIMITS["gain_db"])]
    gains = ", ".join(f"{number(p.figures['fault_l5_gain_db'])} dB at {p.corner}" for p in predictions)
    if caught:
        lines.append(f"Halving L of M5 is predicted to fail the gain row at {', '.join(caught)} ({gains}).")
    else:
        lines.append(f"Halving L of M5 is predicted to leave the gain above {limits.LIMITS['gain_db'][1]:g} dB at "
                     f"every corner ({gains}), "
                     "so the entry on spec:gain is expected to be a miss. M5 stays at 1 um or more, because "
                     "the design is not weakened to catch a fault.")
    for name, block in (("p", "aux_p"), ("n", "aux_n")):
        checks = (
            ("settling", f"fault_{name}_settle_ns", lambda value: value > limits.LIMITS["settle_ns"][1]),
            ("phase_margin", f"fault_{name}_pm_deg", lambda value: not value >= limits.LIMITS["pm_deg"][1]),
            ("the window goal", f"fault_{name}_position", lambda value: not 0 < value < 1),
        )
        parts = []
        for row, key, failing in checks:
            where = [p.corner for p in predictions if failing(p.figures[key])]
            parts.append(f"{row} at {', '.join(where)}" if where else None)
        caught = [part for part in parts if part]
        refused = [p.corner for p in predictions if math.isnan(p.figures[f"fault_{name}_pm_deg"])]
        if caught:
            text = f"Without the compensation of {block}, the rows predicted to fail are {'; '.join(caught)}."
            if refused:
                text += (f" The main loop gain falls through 1 more than once at {', '.join(refused)}, so no phase "
                         "margin is read there, and the loop bench refuses such a loop gain.")
            lines.append(text)
        else:
            lines.append(f"Without the compensation of {block}, no row is predicted to fail: settling stays "
                         f"inside {limits.LIMITS['settle_ns'][1]:g} ns, the phase margin above "
                         f"{limits.LIMITS['pm_deg'][1]:g} degrees and w4_position below 1 at every corner, so "
                         "both entries are expected to be misses.")
    return lines
