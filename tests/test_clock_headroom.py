import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from clock_headroom import (  # noqa: E402
    HeadroomError, Tail, by_group, least, parse_subckts, save_lines, spread, swing, tail_headroom, tails,
)

N = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
P = "sky130_fd_pr__pfet_01v8"

# two ring stages, a follower, the swing replica and a start-up pull-down, named as Magic numbers them
RING = f"""* ring
.subckt ring ph[0] ph[1] en vbn vbp vdd vss
X0 r[1] r[0] src0 vss {LVT} w=4 l=0.15
X1 r[3] r[2] src0 vss {LVT} w=4 l=0.15
X2 src0 en tail0 vss {N} w=4 l=0.15
X3 tail0 vbn vss vss {N} w=2.5 l=0.5 mult=4 m=4
X4 r[2] r[1] src1 vss {LVT} w=4 l=0.15
X5 r[0] r[3] src1 vss {LVT} w=4 l=0.15
X6 src1 en tail1 vss {N} w=4 l=0.15
X7 tail1 vbn vss vss {N} w=2.5 l=0.5 mult=4 m=4
X8 vdd r[0] ph[0] vss {LVT} w=4 l=0.15
X9 ph[0] vbn vss vss {N} w=2.5 l=0.5
X10 vrep vdd rep_t vss {LVT} w=1 l=0.15
X11 rep_t vdd rep_s vss {N} w=1 l=0.15
X12 rep_s vbn vss vss {N} w=2.5 l=0.5
X13 vbn vbn vbn_s vss {N} w=2.5 l=0.5
X14 r[1] enb vss vss {N} w=0.42 l=0.15
X15 r[0] vbp vdd vdd {P} w=1 l=0.15
.ends
"""

# a selector in xschem's style: tap switches below the pairs, a replica and a limiter
SELECTOR = f"""* selector
.subckt sel ph[1] ph[0] ph[3] ph[2] t0 t1 outp outn vbn vbp vdd vss
XMm0a mn ph[0] msrc0 vss {LVT} L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMm0b mp ph[2] msrc0 vss {LVT} L=0.15 W=2 nf=1
XMm0sw msrc0 t0 mtail vss {N} L=0.15 W=2 nf=1
XMm1a mn ph[1] msrc1 vss {LVT} L=0.15 W=2 nf=1
XMm1b mp ph[3] msrc1 vss {LVT} L=0.15 W=2 nf=1
XMm1sw msrc1 t1 mtail vss {N} L=0.15 W=2 nf=1
XMmt mtail vbn vss vss {N} L=0.5 W=2.5 nf=1 mult=2 m=2
XMra rn mp rsrc vss {LVT} L=0.15 W=4 nf=1
XMrb rp mn rsrc vss {LVT} L=0.15 W=4 nf=1
XMrt rsrc vbn vss vss {N} L=0.5 W=2.5 nf=1 mult=4 m=4
XMla outn rp lsrc vss {LVT} L=0.15 W=4 nf=1
XMlb outp rn lsrc vss {LVT} L=0.15 W=4 nf=1
XMlt lsrc vbn vss vss {N} L=0.5 W=2.5 nf=1 mult=4 m=4
XMload outn vbp vdd vdd {P} L=0.15 W=1 nf=1
.ends
"""


def roles(found):
    return {tail.label: tail.role for tail in found}


def test_ring_tails_found_by_connectivity_with_numbered_devices():
    found = tails(RING, {"xdco": "ring"})
    assert roles(found) == {"xdco.x3": "ring", "xdco.x7": "ring", "xdco.x9": "follower", "xdco.x12": "replica"}
    assert all(tail.group.startswith("ring ") for tail in found)


def test_selector_stages_by_depth_and_the_switched_mux_tail():
    found = tails(SELECTOR, {"xlane.xpd0": "sel"})
    assert roles(found) == {"xlane.xpd0.xmmt": "mux", "xlane.xpd0.xmrt": "replica", "xlane.xpd0.xmlt": "limiter"}


def test_pair_behind_coupling_capacitors_is_the_mux():
    coupled = SELECTOR.replace(" ph[0] msrc0", " g0 msrc0").replace(" ph[2] msrc0", " g2 msrc0")
    coupled = coupled.replace(".ends", "XC0 ph[0] g0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1\n"
                              "XC2 g2 ph[2] sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1\n.ends")
    assert roles(tails(coupled, {"xp": "sel"}))["xp.xmmt"] == "mux"
    # without the capacitors no input reaches the first pair, and one tail feeding a ring and a mux fails
    uncoupled = SELECTOR.replace(" ph[0] msrc0", " g0 msrc0").replace(" ph[2] msrc0", " g2 msrc0")
    with pytest.raises(HeadroomError):
        tails(uncoupled, {"xp": "sel"})


def test_vector_names_and_save_lines():
    tail = Tail("xlane.xpd0", "sel", "xmmt", N, "mux")
    assert tail.vds == "@m.xlane.xpd0.xmmt.msky130_fd_pr__nfet_01v8[vds]"
    assert tail.vdsat == "@m.xlane.xpd0.xmmt.msky130_fd_pr__nfet_01v8[vdsat]"
    found = tails(RING, {"xdco": "ring"})
    lines = save_lines(found, per_line=3)
    assert all(line.startswith(".save @m.xdco.") for line in lines)
    names = " ".join(line[len(".save "):] for line in lines).split()
    assert len(names) == 8 and names[0].endswith("[vds]") and names[1].endswith("[vdsat]")


def test_missing_cell_and_netlist_without_tail_fail():
    with pytest.raises(HeadroomError):
        tails(RING, {"xdco": "nocell"})
    with pytest.raises(HeadroomError):
        tails(RING.replace("vbn vss vss", "vbx vss vss"), {"xdco": "ring"})
    with pytest.raises(HeadroomError):
        tails(RING.replace(".ends", ""), {"xdco": "ring"})


def make_data(found, margins_v, time, dip_at=None):
    data = {}
    for tail, margin in zip(found, margins_v):
        vdsat = np.full(time.shape, 0.2)
        vds = vdsat + margin + 0.05 * (1 + np.sin(2 * np.pi * time / 2e-9))
        if dip_at is not None:
            vds = np.where(np.abs(time - dip_at) < 0.05e-9, vds - 0.3, vds)
        data[tail.vds], data[tail.vdsat] = vds, vdsat
    return data


def test_headroom_is_the_least_over_the_windows_only():
    found = tails(RING, {"xdco": "ring"})
    time = np.linspace(0, 20e-9, 4001)
    # a dip outside the reading windows must not count
    data = make_data(found, [0.10, 0.08, 0.12, 0.09], time, dip_at=5e-9)
    margins = tail_headroom(time, data, found, [(10e-9, 14e-9), (16e-9, 20e-9)])
    assert margins["xdco.x3"] == pytest.approx(100, abs=0.1)
    assert margins["xdco.x7"] == pytest.approx(80, abs=0.1)
    assert least(margins, found) == (pytest.approx(80, abs=0.1), "xdco.x7")
    groups = by_group(margins, found)
    assert groups["ring ring"][1] == "xdco.x7" and groups["ring follower"][1] == "xdco.x9"
    # the same figures the other way round pick the other tail
    data = make_data(found, [0.08, 0.10, 0.12, 0.09], time)
    margins = tail_headroom(time, data, found, [(10e-9, 20e-9)])
    assert least(margins, found)[1] == "xdco.x3"
    # a dip inside a window counts, negative when the tail is in triode
    data = make_data(found, [0.10, 0.08, 0.12, 0.09], time, dip_at=11.5e-9)
    margins = tail_headroom(time, data, found, [(10e-9, 14e-9)])
    assert least(margins, found)[0] == pytest.approx(-220, abs=1)


def test_headroom_fails_on_missing_or_garbled_vectors():
    found = tails(RING, {"xdco": "ring"})
    time = np.linspace(0, 20e-9, 401)
    data = make_data(found, [0.1] * 4, time)
    del data[found[2].vdsat]
    with pytest.raises(HeadroomError):
        tail_headroom(time, data, found, [(10e-9, 20e-9)])
    data = make_data(found, [0.1] * 4, time)
    data[found[0].vds][300] = np.nan
    with pytest.raises(HeadroomError):
        tail_headroom(time, data, found, [(10e-9, 20e-9)])
    with pytest.raises(HeadroomError):
        tail_headroom(time, make_data(found, [0.1] * 4, time), found, [(30e-9, 40e-9)])


def test_swing_is_the_single_ended_peak_to_peak():
    time = np.linspace(0, 10e-9, 5001)
    wave = 0.1 * np.sin(2 * np.pi * time / 2e-9)
    assert swing(time, 1.5 + wave, 1.5 - wave, 2e-9, 8e-9) == pytest.approx(200, rel=1e-3)
    # unbalanced common modes do not count, only the difference
    assert swing(time, 1.6 + wave, 1.4 - 2 * wave, 2e-9, 8e-9) == pytest.approx(300, rel=1e-3)
    with pytest.raises(HeadroomError):
        swing(time, np.full(time.shape, 1.6), np.full(time.shape, 1.4), 2e-9, 8e-9)
    with pytest.raises(HeadroomError):
        swing(time, 1.5 + wave, 1.5 - wave, 12e-9, 14e-9)


def test_spread_over_codes():
    assert spread([400, 440, 360]) == pytest.approx(20.0)
    assert spread([360, 440, 400]) == pytest.approx(20.0)
    assert spread([437, 226]) == pytest.approx(211 / 331.5 * 100)
    for bad in ([400], [400, float("nan")], [0, 0]):
        with pytest.raises(HeadroomError):
            spread(bad)


def test_parse_keeps_only_kit_transistors():
    cells = parse_subckts(SELECTOR + ".subckt other a b\nR1 a b 1k\nXC a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n")
    assert cells["other"][1] == []
    assert len(cells["sel"][1]) == 14


def test_network_plan_steps_every_code_and_wraps_the_data_selectors():
    from clock_headroom import CODES, FIRST_NS, SETTING_NS, WINDOW_NS, plan, windows

    settings = plan()
    assert len(settings) == CODES == 16
    assert [codes["mon"] for codes in settings] == list(range(16))
    assert [codes["d0"] for codes in settings] == list(range(8)) * 2
    reading = windows()
    assert reading[0] == pytest.approx(((FIRST_NS - WINDOW_NS) * 1e-9, FIRST_NS * 1e-9))
    assert reading[1][1] - reading[0][1] == pytest.approx(SETTING_NS * 1e-9)
    assert all(end - begin == pytest.approx(WINDOW_NS * 1e-9) for begin, end in reading)
