"""Writes the model bench's command.log at tt and ss for the small whole example."""

from pathlib import Path

HERE = Path(__file__).resolve().parent

TIMING = {
    "tt": {"standby_droop_mv": -0.0018, "iso_kicks_mv": 0.068, "ring_restart_ns": 4.26,
           "divider_start_error_ns": -0.416, "relock_us": 0.14, "search_us": 12.24,
           "acquire_us": 1.94, "cold_start_us": 20.62, "locked_flag_us": 41.1},
    "ss": {"standby_droop_mv": 0.97, "iso_kicks_mv": 0.0708, "ring_restart_ns": 5.2,
           "divider_start_error_ns": 0.783, "relock_us": 0.18, "search_us": 12.24,
           "acquire_us": 2.96, "cold_start_us": 21.64, "locked_flag_us": 42.12},
}

STANDBY = {
    "tt": {"standby_current_ua": 284.66, "standby_power_uw": 512.39, "band": 2, "lock_voltage_v": 0.85},
    "ss": {"standby_current_ua": 301.2, "standby_power_uw": 515.05, "band": 1, "lock_voltage_v": 0.8},
}
STANDBY_SOURCE = ("the whole PLL (circuits/pll.spice) at transistor level, held at its standby pins with vctrl at"
                  " the lock voltage of N = 15.5: the schematic bias and ring and the extracted halfstep")


def plan(corner, doubled):
    step = doubled - 16
    if corner == "tt":
        return 7 - step // 3, 0.7 + 0.01 * step, 0.1 + 0.002 * step
    if step == 0:
        return 7, None, None
    return max(0, 6 - step // 3), 0.65 + 0.01 * step, 0.09 + 0.002 * step


def main():
    for corner, timing in TIMING.items():
        lines = ["# written by make_logs.py for the datasheet tests",
                 "# spur_25mhz_dbc (spur_half_ref) source: the model, with the extracted 1/1.5 cell and the schematic strobe and taps",
                 f"# standby source: {STANDBY_SOURCE}",
                 "bandwidth_mhz = 2.214"]
        lines += [f"{name} = {value:g}" for name, value in timing.items()]
        lines += [f"{name} = {value:g}" for name, value in STANDBY[corner].items()]
        for doubled in range(16, 32):
            name = f"plan_n{doubled // 2:02d}p{5 * (doubled % 2)}"
            band, lock, inside = plan(corner, doubled)
            lines += [f"{name}_band = {band}", f"{name}_cal_fail = {int(lock is None)}",
                      f"{name}_reached = {int(lock is not None)}"]
            if lock is not None:
                lines += [f"{name}_lock_v = {lock:.6g}", f"{name}_margin_vdd = {inside:.6g}"]
        path = HERE / "release" / "lockhalfstep" / "spec" / "model" / corner / "command.log"
        path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
