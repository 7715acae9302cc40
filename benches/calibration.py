"""Calibration from enable, whole circuit at transistor level"""

import itertools
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from klovco import bands, calibration_post, measure, ngspice  # noqa: E402

IMAGE = ROOT / "build" / "klovco_cal.vvp"
IMAGE_IN_LOGIC = '"$ROOT/build/klovco_cal.vvp"'
# Keep the link's name in lower case, since ngspice lowers the case of a path in sim_args
IMAGE_LINK = "klovco_cal.vvp"
ENABLE_AT = calibration_post.ENABLE_AT
KICK_AT = 36e-9
# 4 uA for 20 ps, the same in every run
KICK_AMPLITUDE = 4e-6

# Run length, maximum step and relative tolerance
# Run to 255 ns after enable, 30 ns after done. With the DAC's servoed gate line no code step stops
# the oscillator, and the CI run of 167ae98 cut at 265 ns rather than 300 ns gave the same swing
# within 0.01 %, the same least swing after done, code and settling time, at tt, tt at -20 mV and
# ss_hot at -20 mV. Against 2 ps and reltol 3e-4 the swing moved by under 0.2 %, the code and
# settling time not at all, in a 280 ns run before done moved.
# CALIBRATION_STOP_NS, CALIBRATION_STEP_PS and CALIBRATION_RELTOL override them to compare settings.
STOP = float(os.environ.get("CALIBRATION_STOP_NS", "265")) * 1e-9
STEP = float(os.environ.get("CALIBRATION_STEP_PS", "4")) * 1e-12
RELTOL = float(os.environ.get("CALIBRATION_RELTOL", "1e-3"))


def top_level():
    """The top level with the logic inside it, the logic's image named by its link in the run folder."""
    logic = (ROOT / "cells" / "klovco_logic.spice").read_text()
    if logic.count(IMAGE_IN_LOGIC) != 1:
        raise measure.MeasureError(f"cells/klovco_logic.spice names its image other than {IMAGE_IN_LOGIC}")
    logic = logic.replace(IMAGE_IN_LOGIC, f'"./{IMAGE_LINK}"')
    top = (ROOT / "cells" / "klovco.spice").read_text().split("\n")
    includes = [number for number, line in enumerate(top) if line.strip().lower().startswith(".include")]
    if len(includes) != 1 or top[includes[0]].split()[1:] != ["klovco_logic.spice"]:
        raise measure.MeasureError("cells/klovco.spice includes other than klovco_logic.spice alone")
    top[includes[0]] = logic
    return "\n".join(top)


def link_image(folder):
    # Link the Icarus image, which make logic builds
    if not IMAGE.is_file():
        raise measure.MeasureError(f"{IMAGE} is missing: run make logic")
    link = Path(folder) / IMAGE_LINK
    link.unlink(missing_ok=True)
    link.symlink_to(IMAGE)


def dac_units(netlist):
    """One tail DAC unit per gate net: a device of the core with a terminal on its tail and its gate off the tank.

    Magic names the extracted devices X0, X1 and so on, so they are found by their terminals."""
    text = Path(netlist).read_text().replace("\n+", " ")
    found = re.search(r"(?ims)^\.subckt\s+vco_core\s.*?^\.ends", text)
    if not found:
        raise measure.MeasureError(f"{netlist} holds no vco_core")
    units = {}
    for line in found[0].split("\n")[1:]:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        nodes = [word.lower() for word in itertools.takewhile(lambda word: "=" not in word, words[1:])][:-1]
        if "tail" in nodes and nodes[1] not in ("tankp", "tankn", "tail"):
            units.setdefault(nodes[1], words[0].lower())
    if len(units) != 5:
        raise measure.MeasureError(f"the core's tail DAC units have gates {sorted(units)}, not five bits")
    return sorted(units.values())


def headroom_control(settings):
    """Control lines that write each unit's |Vsd| and Vdsat, taken from the PSP model's vds and vdss."""
    devices = [f"@n.xdut.xcore.{name}.nsg13_lv_pmos" for name in dac_units(settings["netlist"])]
    return ["save " + " ".join(f"{device}[vds] {device}[vdss]" for device in devices),
            *(f"let unit_headroom{index} = abs({device}[vds]) - {device}[vdss]" for index, device in enumerate(devices)),
            "wrdata headroom.txt " + " ".join(f"unit_headroom{index}" for index in range(len(devices)))]


def tail_headroom(path):
    """Least unit Vsd less Vdsat over the last 10 ns, the least over the units."""
    table = measure.read_wrdata(path)
    late = table["time"] >= table["time"][-1] - 10e-9
    return min(float(values[late].min()) for name, values in table.items() if name.startswith("unit_headroom"))


def deck(settings, band, threshold_offset):
    vdd = settings["vdd"]
    band_levels = [vdd * ((band >> bit) & 1) for bit in range(3)]
    return "\n".join([
        "* klovco calibration from enable",
        ngspice.includes(settings, standard_cells=True),
        f".option reltol={RELTOL:g}",
        top_level(),
        "",
        "* supplies and references",
        f"vsupply vdd_source 0 {vdd}",
        "rsupply vdd_source vdd 0.2",
        "iref iref 0 50u",
        "vdet_source vdet_far 0 0.6",
        "rdet vdet_far vdet 1k",
        f"vthr_source vthr_far 0 {0.75 + threshold_offset:.6g}",
        "rthr vthr_far vthr 1k",
        "vctrl_source vctrl_far 0 0.6",
        "* loop filter's output, 1 pF shunt at the pin",
        "rctrl vctrl_far vctrl 100",
        "xctrlshunt vctrl 0 cap_cmim w=25.8u l=25.8u",
        "",
        "* clock and control, 50 ohm sources with 20 ps edges",
        f"vclk clk_far 0 pulse(0 {vdd} 5n 20p 20p 4.98n 10n)",
        "rclk clk_far clk 50",
        f"vrst rst_far 0 pwl(0 0 7n 0 7.05n {vdd})",
        "rrst rst_far rst_n 50",
        f"ven en_far 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 50e-12:.6g} {vdd})",
        "ren en_far en 50",
        "",
        f"* calibration band {band} of the corner",
        *(f"vband{bit} band{bit}_far 0 {level:g}" for bit, level in enumerate(band_levels)),
        *(f"rband{bit} band{bit}_far band{bit} 50" for bit in range(3)),
        "",
        "* start-up kick into one tank node every 5 ns: 0.1 fC, about 0.5 mV on the node's 0.2 pF,",
        "* a few times its kT/C noise",
        "* Repeat it as the noise would be there: a trial above the start code may follow one below it,",
        "* and a single kick left that trial to start from rest",
        f"ikick 0 xdut.tankp pulse(0 {KICK_AMPLITUDE:g} {KICK_AT:.6g} 5p 5p 20p 5n)",
        "",
        "xdut vdd 0 vctrl band0 band1 band2 iref vdet vthr clk rst_n en outp outn",
        "+ code0 code1 code2 code3 code4 done fail klovco",
        "",
        "* loads: 50 fF per output side, test pins into 5 fF",
        "xloadp outp 0 cap_cmim w=5.77u l=5.77u",
        "xloadn outn 0 cap_cmim w=5.77u l=5.77u",
        *(f"ccode{bit} code{bit} 0 5f" for bit in range(5)),
        "cdone done 0 5f",
        "cfail fail 0 5f",
        "",
        ".control",
        "save v(xdut.tankp) v(xdut.tankn) v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(fail) i(vsupply)",
        "save v(vdd) v(xdut.xcore.tail)",
        *headroom_control(settings)[:1],
        "* Restore the analog truncation tolerance, which the event-driven devices lower to 1",
        "set xtrtol=7",
        f"tran {STEP:.6g} {STOP:.6g} 0 {STEP:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let tail_vsd = v(vdd) - v(xdut.xcore.tail)",
        "wrdata calibration.txt i(vsupply) v(xdut.tankp) v(xdut.tankn) v(code0) v(code1) v(code2) v(code3)"
        " v(code4) v(done) v(fail) tail_vsd",
        *headroom_control(settings)[1:],
        ".endc",
        ".end"])


def main():
    settings = ngspice.environment()
    band = bands.calibration_band(settings["corner"])
    # Take the row's threshold shift; a row with no at leaves it unset
    threshold_offset = float(os.environ.get("SIGNOFF_THR_OFFSET") or 0)
    ngspice.progress(f"corner {settings['corner']}, vdd {settings['vdd']} V, band {band}, "
                     f"threshold shift {threshold_offset * 1e3:+g} mV, {STOP * 1e9:g} ns at {STEP * 1e12:g} ps, "
                     f"reltol {RELTOL:g}")

    link_image(settings["dir"])
    path, headroom = ngspice.run("calibration", deck(settings, band, threshold_offset),
                                 outputs=["calibration.txt", "headroom.txt"])
    for line in calibration_post.figures(measure.read_wrdata(path), settings["vdd"]):
        print(line)
    print(f"tail_headroom_v = {tail_headroom(headroom):.4g}")
    print(f"band = {band}")
    print(f"cpu_minutes = {os.times().children_user / 60:.3g}")


if __name__ == "__main__":
    ngspice.bench_main(main)
