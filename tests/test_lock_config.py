"""The lock-run configuration (studies/lock/lock.toml) follows the sign-off configuration."""
import os
import tomllib

ROOT = os.path.join(os.path.dirname(__file__), "..")


def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def test_lock_runs_use_the_signoff_cells_bench_corners_and_rows():
    study = load("studies/lock/lock.toml")
    signoff = load("signoff/lockhalfstep.toml")
    limits = load("signoff/lockhalfstep.limits.toml")
    assert study["cell"] == signoff["cell"]
    assert study["corner"] == limits["corner"]
    assert study["spice"] == signoff["spice"]
    loop = next(bench for bench in signoff["bench"] if bench["name"] == "loop")
    (bench,) = study["bench"]
    assert bench["name"] == "loop"
    for key in ("deck", "post", "command", "cell"):
        assert bench.get(key) == loop.get(key), key
    # only the time-out differs, and it is longer
    assert bench["minutes"] > loop["minutes"]
    locked = {row["name"]: row for row in limits["spec"]}
    assert {row["name"] for row in study["spec"]} == {"lock_typical", "lock_corners"}
    for row in study["spec"]:
        for key in ("figure", "cell", "min", "max", "unit", "corners"):
            assert row.get(key) == locked[row["name"]].get(key), (row["name"], key)
