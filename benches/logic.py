import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from incalna import logic, trim  # noqa: E402
from incalna.measure import MeasureError  # noqa: E402
from incalna.trim import SimulationError, cpu_seconds  # noqa: E402

LIBRARY = ROOT / "build" / "cosim" / "sar_logic_cosim.so"
SOURCES = [ROOT / "rtl" / "sar_logic.sv", ROOT / "rtl" / "sar_logic_cosim.sv"]
SOURCE_OHMS = 1000.0       # CLK, PGOOD, BAND, EN and CMP each come from a driver of this resistance
PIN_FARADS = 20e-15
CODE_OHMS = 16000.0        # bit 0 leg of each comparator code ladder, halved for each bit up


def clock_source(case):
    if not case.clocked:
        return "DC {vdd}" if case.clock == "high" else "DC 0"
    pulse = f"PULSE(0 {{vdd}} {logic.FIRST_EDGE_NS:g}n 1n 1n {logic.PERIOD_NS / 2 - 1:g}n {logic.PERIOD_NS:g}n"
    if case.clock_stop is None:
        return pulse + ")"

    # pulses up to the last PGOOD rise, then the edges that the case keeps
    rise = case.pgood_rises_ns[-1]
    before = int(np.ceil((rise - logic.FIRST_EDGE_NS) / logic.PERIOD_NS))
    return pulse + f" {before + case.clock_stop})"


def pgood_source(case):
    points = ["0 0"]
    rise = logic.PGOOD_RISE_NS
    points += [f"{rise:g}n 0", f"{rise + 1:g}n {{vdd}}"]
    if case.drop:
        fall, again = logic.DROPS_NS[case.drop]
        points += [f"{fall:g}n {{vdd}}", f"{fall + 1:g}n 0", f"{again:g}n 0", f"{again + 1:g}n {{vdd}}"]
    return "PWL(" + " ".join(points) + ")"


def toggled_source(level, changes_ns):
    volts = ("0", "{vdd}")
    points = [f"0 {volts[level]}"]
    for change in changes_ns:
        points += [f"{change:g}n {volts[level]}", f"{change + 1:g}n {volts[1 - level]}"]
        level = 1 - level
    return "PWL(" + " ".join(points) + ")"


def band_source(case):
    return toggled_source(case.band, case.band_change_ns)


def en_source(case):
    return toggled_source(case.en, case.en_change_ns)


def ladder(name, pins, node):
    """Resistor ladder putting a bus's value over its full scale of the supply on NODE."""
    bits = reversed(range(len(pins)))
    return "\n".join(f"R{name}{bit} {pin}_pin {node} {CODE_OHMS / 2 ** bit:g}"
                     for bit, pin in zip(bits, pins))


def sense(name, level, out, target, bits, vdd):
    lsb = vdd / (2 ** bits - 1)
    threshold = (target + 0.5) * lsb
    return (f"ASENSE{name} [{level}] [{out}] sense_{name.lower()}\n"
            f".model sense_{name.lower()} adc_bridge in_low={threshold - 0.1 * lsb:.6g} "
            f"in_high={threshold + 0.1 * lsb:.6g}\n+ rise_delay=50p fall_delay=50p")


def deck(case, vdd):
    """Deck of one case: sar_logic in co-simulation against a latched comparator model."""
    digital_outputs = " ".join(logic.OUTPUTS)
    output_pins = " ".join(f"{name}_pin" for name in logic.OUTPUTS)
    loads = "\n".join(f"C{name.upper()} {name}_pin 0 {PIN_FARADS:g}" for name in logic.OUTPUTS)
    waves = " ".join(f"v({name}_pin)" for name in logic.WAVES[1:])
    return f"""incalna calibration logic, case {case.name}

.param vdd={vdd:g}

* DRIVERS
VCLK clk_source 0 {clock_source(case)}
RCLK clk_source clk_pin {SOURCE_OHMS:g}
CCLK clk_pin 0 {PIN_FARADS:g}
VPGOOD pgood_source 0 {pgood_source(case)}
RPGOOD pgood_source pgood_pin {SOURCE_OHMS:g}
CPGOOD pgood_pin 0 {PIN_FARADS:g}
VBAND band_source 0 {band_source(case)}
RBAND band_source band_pin {SOURCE_OHMS:g}
CBAND band_pin 0 {PIN_FARADS:g}
VEN en_source 0 {en_source(case)}
REN en_source en_pin {SOURCE_OHMS:g}
CEN en_pin 0 {PIN_FARADS:g}

* LOGIC
* XSPICE bridges and gates default to 1 ns, so every delay is set.
AINPUT [en_pin band_pin cmp_pin pgood_pin clk_pin] [en band cmp pgood clk] input_bridge
.model input_bridge adc_bridge in_low={{0.3*vdd}} in_high={{0.7*vdd}} rise_delay=20p fall_delay=20p
ALOGIC [en band cmp pgood clk] [{digital_outputs}] sar
.model sar d_cosim simulation="{LIBRARY}" delay=300p
AOUTPUT [{digital_outputs}] [{output_pins}] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p
{loads}

* COMPARATOR MODEL
* The ladders put code/31 of the supply on LEVEL and code_hb/63 on LEVEL_HB. A
* sense bridge is high above target + 0.5 LSB and unknown only within 0.1 LSB of it, which
* no settled code reaches. The comparator sees band 1's level while pd is low and band 2's
* while pd_hb is low. The latch takes its decision at the rise of STROBE and holds it, as
* the StrongARM with its NAND latch does.
{ladder("LADDER", logic.CODE_PINS, "level")}
CLEVEL level 0 {PIN_FARADS:g}
{ladder("LADDERHB", logic.CODE_HB_PINS, "level_hb")}
CLEVELHB level_hb 0 {PIN_FARADS:g}
{sense("LB", "level", "above_lb", case.target, logic.BITS, vdd)}
{sense("HB", "level_hb", "above_hb", case.target_hb, logic.BITS_HB, vdd)}
APINS [pd_pin pd_hb_pin strobe_pin] [pd_sense pd_hb_sense strobe_edge] pin_bridge
.model pin_bridge adc_bridge in_low={{0.3*vdd}} in_high={{0.7*vdd}} rise_delay=20p fall_delay=20p
APICKLB [above_lb ~pd_sense] picked_lb and_gate
APICKHB [above_hb ~pd_hb_sense] picked_hb and_gate
AABOVE [picked_lb picked_hb] above or_gate
.model and_gate d_and rise_delay=50p fall_delay=50p
.model or_gate d_or rise_delay=50p fall_delay=50p
ALATCH above strobe_edge NULL NULL cmp_state cmp_state_bar latch
.model latch d_dff clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=50p fall_delay=50p
ACMP [cmp_state] [cmp_drive] output_bridge
RCMP cmp_drive cmp_pin {SOURCE_OHMS:g}
CCMP cmp_pin 0 {PIN_FARADS:g}

.control
save {waves}
tran 10n {case.stop_ns:g}n
set wr_singlescale
set wr_vecnames
wrdata {case.name}.txt {waves}
.endc

.end
"""


def simulate(case, vdd, work):
    trim.run_deck(work, case.name, deck(case, vdd), timeout=600)
    return logic.read_waves(work / f"{case.name}.txt")


def check_library():
    if not LIBRARY.is_file():
        raise SimulationError(f"{LIBRARY} is missing: run make cosim")
    for source in SOURCES:
        if source.stat().st_mtime > LIBRARY.stat().st_mtime:
            raise SimulationError(f"{LIBRARY} is older than {source.name}: run make cosim")


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"logic: sign-off variable {missing} is not set", file=sys.stderr)
        return 1
    try:
        check_library()
        results = []
        for case in logic.all_cases():
            result = logic.judge(case, simulate(case, vdd, work), vdd)
            print(result.line())
            results.append(result)
    except (SimulationError, MeasureError, subprocess.TimeoutExpired) as failure:
        print(f"logic: {failure}", file=sys.stderr)
        return 1
    for line in logic.summary(results):
        print(line)
    print(f"cpu_s = {cpu_seconds():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
