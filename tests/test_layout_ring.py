import importlib.util
import os

import gdstk
import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PORTS = "vdd vss vring band0 band1 band2 en n0p n0n n1p n1n n2p n2n n3p n3n".split()


@pytest.fixture(scope="module")
def ring():
    spec = importlib.util.spec_from_file_location("ring_layout", os.path.join(ROOT, "layout", "ring.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_port_has_a_pin(ring):
    cell = ring.build()
    assert sorted(label.text for label in cell.labels) == sorted(PORTS)


def test_drawing_is_on_the_grid(ring):
    # a contact half a grid step off is rounded to a wrong size when the GDS is written
    points = np.concatenate([polygon.points for polygon in ring.build().polygons])
    assert np.allclose(points / 0.005, np.round(points / 0.005), atol=1e-6)


@pytest.fixture(scope="module")
def routes(ring):
    return ring.hops(ring.halves(gdstk.Cell("hops")))


def test_hops_of_one_kind_have_one_length(ring, routes):
    # the pads set from the extraction come on top
    lengths = {node: sum(ring.route_lengths(route)) + pad - ring.PAD[node] for node, (route, pad) in routes.items()}
    along = {lengths[node] for node in ring.NODES if len(routes[node][0]) == 4}
    across = {lengths[node] for node in ring.NODES if len(routes[node][0]) == 6}
    assert len(routes) == 8
    assert max(along) - min(along) < 1e-6 and max(across) - min(across) < 1e-6


def test_hops_of_one_kind_have_one_shape(ring, routes):
    for stage in range(4):
        (p, _), (n, _) = routes[f"n{stage}p"], routes[f"n{stage}n"]
        spacing = ring.ALONG_SPACING if len(p) == 4 else ring.ACROSS_SPACING
        assert len(p) == len(n)
        assert abs(p[1][1] - n[1][1]) == pytest.approx(spacing)


def test_only_the_c_hops_cross_the_band_straps(ring, routes):
    cell = ring.build()
    straps = [polygon for polygon in cell.polygons if polygon.layer == 69 and polygon.points[:, 1].min() < -ring.STRIP / 2
              and polygon.points[:, 1].max() > ring.STRIP / 2 and np.ptp(polygon.points[:, 0]) == pytest.approx(ring.BAND_WIDTH)]
    runs = [point[0] for route, _ in routes.values() if len(route) == 4 for point in route]
    runs += [end[0] for layer, start, end in ring.pads(routes).values() if layer == ring.MET3]
    turns = [route[2][0] for route, _ in routes.values() if len(route) == 6]
    assert len(straps) == 6
    for strap in straps:
        low, high = strap.points[:, 0].min(), strap.points[:, 0].max()
        assert all(x + 0.165 < low or x - 0.165 > high for x in runs)
        assert all(abs(turn) > abs(high if turn > 0 else low) for turn in turns if (turn > 0) == (low > 0))
