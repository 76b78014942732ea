"""The short-run study configuration follows the sign-off configuration."""
import os
import tomllib

ROOT = os.path.join(os.path.dirname(__file__), "..")


def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def test_short_run_study_uses_the_signoff_cells_bench_corners_and_rows():
    study = load("studies/short_run/short_run.toml")
    signoff = load("signoff/lockhalfstep.toml")
    limits = load("signoff/lockhalfstep.limits.toml")
    assert study["cell"] == signoff["cell"]
    assert study["spice"] == signoff["spice"]
    corners = {corner["name"]: corner for corner in study["corner"]}
    for corner in limits["corner"]:
        assert corners.pop(corner["name"]) == corner
    assert corners == {"ss_cold": {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40,
                                   "res": "high", "cap": "high"}}
    loop = next(bench for bench in signoff["bench"] if bench["name"] == "loop")
    (bench,) = study["bench"]
    assert bench == loop
    locked = {row["name"]: row for row in limits["spec"]}
    assert {row["name"] for row in study["spec"]} == {"lock_typical", "lock_corners"}
    for row in study["spec"]:
        for key in ("figure", "cell", "min", "max", "unit", "corners"):
            assert row.get(key) == locked[row["name"]].get(key), (row["name"], key)
