"""Unit tests of the region model: fast, no ngspice (device figures are fixed test inputs here)."""
import time

import numpy as np
import pytest

from afar.model.device_params import MosParams
from afar.model.region_model import REGIONS, Design, Model, channel

# Round figures of the order the tt_27C extraction gives; test inputs only, the model proper reads the kit.
NMOS = MosParams(device="n", corner="test", l=0.15, vt=0.02585, vth=0.58, kp=1.0e-4, sigma=0.06, k1=0.6, k2=-0.17,
                 phi=0.8, lam=0.9, n=1.55, voff=0.04, vth_lin=0.68, k_lin=2.5e-4, k_gm=2.5e-4, cgg_w=6e-16, cj_w=4.5e-16, cgd_w=2.6e-16)
PMOS = MosParams(device="p", corner="test", l=0.35, vt=0.02585, vth=0.33, kp=3.7e-5, sigma=0.08, k1=0.44, k2=-0.02,
                 phi=0.8, lam=0.17, n=1.57, voff=-0.01, vth_lin=0.54, k_lin=6e-5, k_gm=7.2e-5, cgg_w=1.74e-15, cj_w=4.6e-16, cgd_w=2.6e-17)


def model(stages=2, wl_p=70, load=160e3):
    d = Design(stages=stages, wl_p=wl_p, wl_n=wl_p / 2.5, w_p=wl_p * 0.35, w_n=wl_p / 2.5 * 0.15,
               c_couple=0.8e-12, load_ohms=load)
    return Model(d, NMOS, PMOS)


def test_channel_is_odd_and_continuous():
    vg = np.linspace(-0.5, 1.5, 2001)
    i_f, _ = channel(NMOS, 10, vg, 0.3, 0.0, 0.0, pmos=False)
    i_r, _ = channel(NMOS, 10, vg, 0.0, 0.3, 0.0, pmos=False)   # terminals swapped: same device, opposite sign
    assert np.allclose(i_f, -i_r, rtol=1e-9, atol=1e-18)
    # no jumps between regions: 1 mV apart, adjacent samples differ by less than 10 % (plus a floor)
    assert np.all(np.abs(np.diff(i_f)) <= 0.10 * np.abs(i_f[1:]) + 1e-12)
    i_p, _ = channel(PMOS, 10, -vg, -0.3, 0.0, 0.0, pmos=True)
    assert np.all(i_p <= 0)   # PMOS with source at 0, drain at -0.3: current flows from 0 to -0.3, i.e. b -> a


def test_regions_cover_the_swing():
    st = model().at_pin(-12).stage
    assert set(st.loss) == set(REGIONS)
    assert st.loss["linear"] > 0 and st.loss["saturation"] > 0
    assert st.charge["leakage"] <= 0          # reverse charge only


def test_power_balance_and_load_condition():
    m = model()
    pt = m.at_pin(-16)
    assert pt.pin_dbm == pytest.approx(-16, abs=1e-3)
    assert pt.io == pytest.approx(pt.vout / 160e3, rel=1e-4)          # eq. (2) solved
    assert 0 < pt.pce < 1
    assert pt.p_in == pytest.approx(pt.p_dc + 2 * pt.stage.p_loss, rel=1e-9)   # eq. (21)


def test_paper_offset_option_runs():
    m = model()
    assert m.at_amplitude(0.5, paper_offset=True).stage.vdc == pytest.approx(m.at_amplitude(0.5, True).stage.vo1 / 2)


def test_vout_rises_with_power_and_stages_share_it():
    pts = model(stages=3).sweep([-20, -15, -10])
    assert pts[0].vout < pts[1].vout < pts[2].vout
    assert pts[1].vout == pytest.approx(3 * pts[1].stage.vo1)


def test_answers_in_milliseconds():
    m = model()
    m.at_pin(-16)
    t0 = time.perf_counter()
    for p in np.linspace(-16, -12, 9):
        m.at_pin(p)
    assert (time.perf_counter() - t0) / 9 < 0.1


def test_device_figures_follow_the_finger_width(monkeypatch):
    """The kit's models are binned in W: the model asks for figures at the cell's own finger widths."""
    import afar.model.region_model as rm
    from afar.model.sim_grid import cell_for
    asked = []

    def fake(kind, corner, w=None):
        asked.append((kind, w))
        return NMOS if kind == "nfet" else PMOS
    monkeypatch.setattr(rm, "params", fake)
    for wl in (30, 100):
        cell = cell_for(2, wl)
        rm.Model(Design.from_cell(cell, 160e3))
        assert ("nfet", cell.stage.nmos.w) in asked and ("pfet", cell.stage.pmos.w) in asked
    assert len({w for _, w in asked}) == 4      # two sizes, two devices: four different finger widths
