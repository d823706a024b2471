"""Every finger of the sampler is 7 um: at ss the kit's nfet is more resistive per um in narrower fingers, and
flat from 7 um up. The sampling gates' pfet is pfet_01v8. At mid-rail the nfet carries nearly all the current
cold at ss, so either pfet gives the same figure there; above mid-rail the nfet fades and the high-Vt pfet leaves
the gate more than twice as resistive. In sleep its gate sits at VDD, above both floating terminals, and the
standard pfet adds a few pA to the current into a discharged top plate; only a terminal at VDD would make it leak
nanoamperes."""

import pytest

from asaprim import ngspice
from tsense.sampler import SamplerParams, sampler

FINGERS = (5.0, 6.0, 7.0, 8.0, 9.0)      # um
DEVICES = {"std": "pfet_01v8", "hvt": "pfet_01v8_hvt"}
OFFSETS = {"mid": 0.0, "high": 0.1}        # V above mid-rail
SLEEPING_BRIDGE = {"mid": 0.9, "vdd": 1.8}    # V, with the top plate at VSS


def netlists():
    return "".join(sampler(SamplerParams(p_device=device, name=f"sampler_{tag}")).netlist()
                   for tag, device in DEVICES.items())


def finger_deck(vdd, temp):
    lines = ["nfet fingers at mid-rail", ngspice.header("ss"), f".temp {temp}", f"Vg g 0 {vdd}"]
    for index, w in enumerate(FINGERS):
        lines += [f"Vs{index} s{index} 0 {vdd / 2 + 0.005}", f"Vd{index} d{index} 0 {vdd / 2 - 0.005}",
                  f"X{index} d{index} g s{index} 0 sky130_fd_pr__nfet_01v8 L=0.15 W={w} nf=1"]
    lines += [".control", "op"]
    lines += [f"let ohm_um_{index} = 0.01 * {w} / abs(i(vs{index}))" for index, w in enumerate(FINGERS)]
    lines.append("print " + " ".join(f"ohm_um_{index}" for index in range(len(FINGERS))))
    return "\n".join(lines + [".endc"])


def on_deck(vdd, temps):
    lines = ["sampling gates on above mid-rail", ngspice.header("ss"), netlists(), f"Vdd vdd 0 {vdd}"]
    for tag in DEVICES:
        for where, offset in OFFSETS.items():
            name, middle = f"{tag}_{where}", vdd / 2 + offset
            lines += [f"Vs_{name} s_{name} 0 {middle + 0.005}", f"Vt_{name} t_{name} 0 {middle - 0.005}",
                      f"X{name} s_{name} t_{name} t_{name} t_{name} vdd 0 0 vdd vdd 0 sampler_{tag}"]
    lines.append(".control")
    for temp in temps:
        lines += [f"option temp={temp}", "op"]
        for tag in DEVICES:
            for where in OFFSETS:
                lines.append(f"let ron_{tag}_{where}_{temp + 100} = 0.01 / abs(i(vs_{tag}_{where}))")
        lines.append("print " + " ".join(f"ron_{tag}_{where}_{temp + 100}" for tag in DEVICES for where in OFFSETS))
    return "\n".join(lines + [".endc"])


def sleep_deck(vdd):
    lines = ["sampling gates off in sleep", ngspice.header("tt"), ".option gmin=1e-15", netlists()]
    for tag in DEVICES:
        for where, bridge in SLEEPING_BRIDGE.items():
            name = f"{tag}_{where}"
            supply = f"vdd_{name}"
            lines += [f"Vdd_{name} {supply} 0 {vdd}", f"Vs_{name} s_{name} 0 {bridge}", f"Vt_{name} t_{name} 0 0",
                      f"X{name} s_{name} t_{name} t_{name} t_{name} 0 {supply} 0 {supply} {supply} 0 sampler_{tag}"]
    lines += [".control", "op"]
    names = []
    for tag in DEVICES:
        for where in SLEEPING_BRIDGE:
            lines.append(f"let leak_{tag}_{where}_pa = 1e12 * abs(i(vt_{tag}_{where}))")
            lines.append(f"let supply_{tag}_{where}_pa = -1e12 * i(vdd_{tag}_{where})")
            names += [f"leak_{tag}_{where}_pa", f"supply_{tag}_{where}_pa"]
    lines.append("print " + " ".join(names))
    return "\n".join(lines + [".endc"])


def test_finger_width(tmp_path):
    values = ngspice.values(ngspice.run(finger_deck(1.62, 0), tmp_path))
    figures = dict(zip(FINGERS, (values[f"ohm_um_{index}"] for index in range(len(FINGERS)))))
    print("ss 0 C, nfet at mid-rail: " + ", ".join(f"{w:g} um {value:.0f} Ohm um" for w, value in figures.items()))
    assert figures[5.0] > 1.3 * figures[7.0]
    assert figures[7.0] == pytest.approx(figures[9.0], rel=0.02)


def test_standard_pfet_above_mid_rail(tmp_path):
    temps = (-20, 0)
    ron = ngspice.values(ngspice.run(on_deck(1.62, temps), tmp_path))
    for temp in temps:
        figures = {name: ron[f"ron_{name}_{temp + 100}"] for name in ("std_mid", "hvt_mid", "std_high", "hvt_high")}
        print(f"ss {temp} C: " + ", ".join(f"{name} {value:.0f} Ohm" for name, value in figures.items()))
        assert figures["hvt_mid"] == pytest.approx(figures["std_mid"], rel=0.05)
        assert figures["hvt_high"] > 2 * figures["std_high"]


def test_sleep_leakage_between_floating_nodes(tmp_path):
    leak = ngspice.values(ngspice.run(sleep_deck(1.8), tmp_path))
    print("tt 27 C, top plate at VSS: " + ", ".join(f"{name} {value:.1f} pA" for name, value in leak.items()))
    assert leak["leak_std_mid_pa"] < leak["leak_hvt_mid_pa"] + 10
    assert leak["supply_std_mid_pa"] > 0.9 * leak["leak_std_mid_pa"]
    assert leak["leak_std_vdd_pa"] > 100 * leak["leak_hvt_vdd_pa"]
