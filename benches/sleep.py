import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from incalna import measure, settling, sleep, trim  # noqa: E402

# TIMELINE, NS
# Rising clock edges cross mid-supply at 50.5 + k * 100 and DONE comes at 7050.5, as in bench cal.
# Band 1 sleeps first. BAND rises in the second sleep, so band 2 wakes.
SLEEP_NS = 7100.0
WAKE_NS = 8100.0
SLEEP_HB_NS = 10200.0
BAND_NS = 10395.0
WAKE_HB_NS = 11200.0
READ_NS = 200.0             # the end of each sleep, where the current is averaged
BURSTS_NS = np.array([0, 50, 100, 150, 200, 250, 300, 400, 500, 600, 700, 800, 1000, 1200, 1600, 2000.0])
EDGE_NS = 0.3
END_NS = WAKE_HB_NS + BURSTS_NS[-1] + 4.0

TONE_HZ = 4e9
TONE_HB_HZ = 7e9
BURST = {1: (0.5, 8), 2: (0.45, 7)}     # settle (ns) and whole periods read, per band
AMPLITUDE = 5e-3

LOGIC_OUTPUTS = ("code4 code3 code2 code1 code0 code_hb5 code_hb4 code_hb3 code_hb2 code_hb1 code_hb0 "
                 "sel_hi track_lo track_hi strobe pd pd_hb off_lb off_hb done").split()
DRIVEN = [name for name in LOGIC_OUTPUTS if name != "done"]


def gate(start_ns, settle_ns, periods, frequency):
    """PWL of a gate that opens each burst a settle time and PERIODS periods long, with real edges."""
    points = ["0 0"]
    length = settle_ns + periods / frequency * 1e9 + 2 * EDGE_NS
    for burst in start_ns + BURSTS_NS:
        points += [f"{burst:g}n 0", f"{burst + EDGE_NS:g}n 1", f"{burst + length:g}n 1",
                   f"{burst + length + EDGE_NS:g}n 0"]
    return "PWL(" + " ".join(points) + ")"


def deck(corner):
    cosim = trim.ROOT / "build" / "cosim" / "sar_logic_cosim.so"
    bridges = "\n".join(f"R{name.upper()} {name.upper()}_OUT {name.upper()} 200" for name in DRIVEN)
    outputs_d = " ".join(f"{name}_d" for name in LOGIC_OUTPUTS)
    outputs = " ".join(f"{name.upper()}_OUT" if name != "done" else "DONE" for name in LOGIC_OUTPUTS)
    codes = " ".join(f"v(CODE{bit})" for bit in range(4, -1, -1)) + " " + \
        " ".join(f"v(CODE_HB{bit})" for bit in range(5, -1, -1))
    return f"""incalna sleep and wake after calibration at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {trim.ROOT / 'netlist' / 'incalna.spice'}
.include {trim.ROOT / 'benches' / 'package.spice'}
.option reltol=1e-3 method=gear

* SUPPLY AND REFERENCE RAMPS
VBOARD BOARD_VDD 0 PWL(0 0 200n {{vdd}})
XPKG BOARD_VDD VDD VSS VSS_RF RFIN PAD_RFIN RFOUT PAD_RFOUT RFIN_HB PAD_RFIN_HB RFOUT_HB PAD_RFOUT_HB
+ package
VVREF VREF_SOURCE 0 PWL(0 0 200n {{vref}})
RVREF VREF_SOURCE VREF 1k

* CLOCK, POWER-GOOD, BAND AND EN
VCLK CLK_SOURCE 0 PULSE(0 {{vdd}} 50n 1n 1n 49n 100n)
RCLK CLK_SOURCE CLK_PIN 1k
CCLK CLK_PIN 0 5f
VPGOOD PGOOD_SOURCE 0 PWL(0 0 400n 0 401n {{vdd}})
RPGOOD PGOOD_SOURCE PGOOD_PIN 1k
CPGOOD PGOOD_PIN 0 5f
VBAND BAND_SOURCE 0 PWL(0 0 {BAND_NS:g}n 0 {BAND_NS + 1:g}n {{vdd}})
RBAND BAND_SOURCE BAND_PIN 1k
CBAND BAND_PIN 0 5f
VEN EN_SOURCE 0 PWL(0 0 200n {{vdd}} {SLEEP_NS:g}n {{vdd}} {SLEEP_NS + 1:g}n 0 {WAKE_NS:g}n 0
+ {WAKE_NS + 1:g}n {{vdd}} {SLEEP_HB_NS:g}n {{vdd}} {SLEEP_HB_NS + 1:g}n 0 {WAKE_HB_NS:g}n 0 {WAKE_HB_NS + 1:g}n {{vdd}})
REN EN_SOURCE EN_PIN 1k
CEN EN_PIN 0 5f

* TONE BURSTS AFTER EACH WAKE
VGATE GATE 0 {gate(WAKE_NS, BURST[1][0], BURST[1][1], TONE_HZ)}
BRF RF_SOURCE 0 V = {AMPLITUDE:g} * sin({2 * np.pi * TONE_HZ:.10g} * time) * v(GATE)
RRF RF_SOURCE RFIN 50
RLOAD RFOUT 0 50
VGATE_HB GATE_HB 0 {gate(WAKE_HB_NS, BURST[2][0], BURST[2][1], TONE_HB_HZ)}
BRF_HB RF_SOURCE_HB 0 V = {AMPLITUDE:g} * sin({2 * np.pi * TONE_HB_HZ:.10g} * time) * v(GATE_HB)
RRF_HB RF_SOURCE_HB RFIN_HB 50
RLOAD_HB RFOUT_HB 0 50

* AMPLIFIER
XDUT PAD_RFIN PAD_RFOUT PAD_RFIN_HB PAD_RFOUT_HB VDD VSS VSS_RF VREF
+ CODE4 CODE3 CODE2 CODE1 CODE0 CODE_HB5 CODE_HB4 CODE_HB3 CODE_HB2 CODE_HB1 CODE_HB0
+ SEL_HI TRACK_LO TRACK_HI STROBE PD PD_HB OFF_LB OFF_HB EN_PIN CMP incalna

* LOGIC
AINPUT [EN_PIN BAND_PIN CMP PGOOD_PIN CLK_PIN] [en_d band_d cmp_d pgood_d clk_d] input_bridge
.model input_bridge adc_bridge in_low={{0.3*vdd}} in_high={{0.7*vdd}} rise_delay=20p fall_delay=20p
ALOGIC [en_d band_d cmp_d pgood_d clk_d] [{outputs_d}] sar
.model sar d_cosim simulation="{cosim}" delay=300p
AOUTPUT [{outputs_d}] [{outputs}] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p

* LOGIC OUTPUT RESISTANCE
{bridges}
CDONE DONE 0 5f
CCMP CMP 0 5f

.save v(RF_SOURCE) v(RFOUT) v(RF_SOURCE_HB) v(RFOUT_HB) v(EN_PIN) v(BAND_PIN) v(DONE) {codes} i(VBOARD)
.meas tran sleep_lb_a avg i(VBOARD) from={WAKE_NS - READ_NS:g}n to={WAKE_NS:g}n
.meas tran sleep_hb_a avg i(VBOARD) from={WAKE_HB_NS - READ_NS:g}n to={WAKE_HB_NS:g}n

.control
tran 10n {END_NS:g}n
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(RF_SOURCE) v(RFOUT)
wrdata tone_hb.txt v(RF_SOURCE_HB) v(RFOUT_HB)
wrdata pins.txt v(EN_PIN) v(BAND_PIN) v(DONE) {codes}
rusage cputime
.endc
.end
"""


def main():
    corner = trim.Corner.from_environment()
    log = trim.run_deck(corner.work, "sleep", deck(corner))
    vdd = corner.vdd
    work = corner.work

    table = settling.read_table(work / "pins.txt", ("v(EN_PIN)", "v(BAND_PIN)", settling.DONE,
                                                     *settling.CODE_PINS, *settling.CODE_PINS_HB))
    time = table["time"]
    done = settling.rise_time(time, table[settling.DONE], vdd / 2)
    if done is None or done > SLEEP_NS * 1e-9:
        raise measure.MeasureError("DONE does not rise before the first sleep")
    rises = measure.rising_crossings(time, table["v(EN_PIN)"], vdd / 2)
    wakes = rises[rises > done]
    if wakes.size != 2:
        raise measure.MeasureError(f"EN rises {wakes.size} times after DONE, not twice")
    checked = np.array([SLEEP_NS - 10, WAKE_NS - 10, SLEEP_HB_NS - 10, WAKE_HB_NS - 10, END_NS - 1]) * 1e-9
    code, code_hb = sleep.held_codes(table, checked, vdd)

    figures = {}
    for band, name, wake, frequency, record in ((1, "wake_ns", wakes[0], TONE_HZ, "tone.txt"),
                                                (2, "wake_hb_ns", wakes[1], TONE_HB_HZ, "tone_hb.txt")):
        settle, periods = BURST[band]
        burst_time, source, output = measure.read_columns(work / record, 3)
        starts = ((WAKE_NS if band == 1 else WAKE_HB_NS) + BURSTS_NS) * 1e-9
        delay, gain = sleep.wake_time(burst_time, source, output, frequency, starts, wake, settle * 1e-9, periods)
        figures[name] = 1e9 * delay
        figures["gain_db" if band == 1 else "gain_hb_db"] = gain

    means = [measure.measured_value(log, "sleep_lb_a"), measure.measured_value(log, "sleep_hb_a")]
    figures.update({
        "sleep_ua": sleep.sleep_current_ua(means),
        "sleep_lb_ua": -1e6 * means[0],
        "sleep_hb_ua": -1e6 * means[1],
        "code": code,
        "code_hb": code_hb,
        "cpu_s": trim.cpu_seconds(),
    })
    return figures


if __name__ == "__main__":
    trim.report("sleep", main)
