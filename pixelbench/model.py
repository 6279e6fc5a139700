"""Model bench"""

import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import fitting
from .pixel import INJECTION_STEP, Pixel
from .search import PixelSearch
from .spice import BLOCK_FIXTURE, PIXEL_FIXTURE, BenchError, Setup, Simulator, report, run_bench, run_deck
from .waveform import crossings
from .wiring import Wiring

ELECTRON = 1.602177e-19
CHARGES = (2000.0, 5000.0, 10000.0, 20000.0)
MAIN_CHARGE = 10000.0

# the pixel spread that the stable threshold allows for, from the trim row
TRIMMED_SPREAD = 80.0
NOISE_PROBABILITY = 1e-6

# the preamplifier's effective Cf is taken from its peak down to this fraction
CF_LEVEL = 0.1

# global thresholds at which the precomparator is ramped, and the OUT
# thresholds of the model's scan
RAMP_DVTH = (0.01, 0.03)
RAMP_RATES = (100e3, 50e3)
SCAN_OUT = (0.008, 0.012, 0.016, 0.022, 0.03, 0.04)
SCAN_LOWEST = 0.002
SCAN_HIGHEST = 0.2

# comparator steps, from 50 mV on the other side of the trip
STEP_START = 0.05
OVERDRIVES = (0.01, 0.1)

# model runs: a firing decision, a whole pulse, and the largest step
DECISION_WINDOW = 0.5e-6
PULSE_WINDOW = 2e-6
MODEL_STEP = 0.2e-9


@dataclass
class Loads:
    """Wire loads of the block benches, from the drawn pixel where there is one."""

    drawn: bool = False
    feedback: float = 0.0
    injection: float = 0.0
    input: float = 0.0
    output: float = 0.0
    fixture: dict = field(default_factory=lambda: {"c_out": 4e-15, "c_vfbk": 5e-15, "c_outp": 2e-15, "c_outn": 2e-15, "c_hit": 3e-15})

    @classmethod
    def from_netlist(cls, netlist):
        wiring = Wiring.from_netlist(netlist)
        if wiring is None:
            return cls()
        feedback = wiring.between("in", "out") + wiring.between("in", "xcsa_drain")
        injection = wiring.between("in", "inj")
        return cls(
            drawn=True,
            feedback=feedback,
            injection=injection,
            input=wiring.total("in") - feedback - injection,
            output=wiring.total("out") - wiring.between("in", "out"),
            fixture={
                "c_out": wiring.total("out"),
                "c_vfbk": wiring.total("vfbk"),
                "c_outp": wiring.total("outp"),
                "c_outn": wiring.total("outn"),
                "c_hit": wiring.total("hit"),
            },
        )

    def fixture_parameters(self):
        return " ".join(f"{name}={value:.6g}" for name, value in self.fixture.items())


PREAMPLIFIER = [
    "XCSA in out vbp_csa cas vddp 0 csa",
    "XFB in out base vbp_fb vbn_lp vddp 0 feedback",
    "XPC out vfbk vref vth vbr vcas vbp_pc vbp_dac base cas outp outn vddp 0 precomp",
    "CDET in 0 {cdet}",
    "XCI inj in cap_cmim w={cinj_w*1e-6} l={cinj_l*1e-6}",
    "CWF in out {c_feedback}",
    "CWJ inj in {c_injection}",
    "CWI in 0 {c_input}",
    "CWO out 0 {c_output}",
]


class Blocks:
    """Block simulations at the corner, each giving part of the model."""

    def __init__(self, setup, loads):
        self.simulator = Simulator(setup, "blocks", fixture=BLOCK_FIXTURE, kit_cells=["sg13g2_dfrbp_1"])
        self.loads = loads
        self.vdd = setup.vdd
        # a schematic run gets 1 aF where the drawn pixel would add wiring
        self.load_params = {
            "c_feedback": max(loads.feedback, 1e-18),
            "c_injection": max(loads.injection, 1e-18),
            "c_input": max(loads.input, 1e-18),
            "c_output": max(loads.output, 1e-18),
        }

    def preamplifier_ac(self):
        """Cf, rise and conductance from the transimpedance with Cdet on IN."""
        body = PREAMPLIFIER + ["VINJ inj_src 0 {vinj_rest}", "RINJ inj_src inj 50", "IAC in 0 dc 0 ac 1"]
        control = ["ac dec 20 100k 100meg", "let zr = real(v(out))", "let zi = imag(v(out))"]
        waves, _ = self.simulator.run("preamplifier transimpedance", self.load_params, body, control, ["zr", "zi"], "frequency")
        return fitting.fit_rise(waves["frequency"], waves["zr"] + 1j * waves["zi"])

    def preamplifier_pulse(self, charge):
        """OUT above its rest after the test charge, and the rest."""
        params = dict(self.load_params, qinj=charge, tinj=10e-9)
        body = PREAMPLIFIER + list(INJECTION_STEP)
        control = ["tran 0.2n 2u 0 0.5n"]
        waves, _ = self.simulator.run(f"preamplifier {charge:.0f} e-", params, body, control, ["v(out)"])
        time = waves["time"]
        rest = float(np.interp(params["tinj"] - 1e-9, time, waves["v(out)"]))
        return time, waves["v(out)"] - rest, rest

    def injected_charge(self, charge):
        """Charge that the INJ step moves through Cinj and the drawn INJ wiring into a held IN, in electrons."""
        params = dict(self.load_params, qinj=charge, tinj=10e-9)
        body = [
            "XCI inj in cap_cmim w={cinj_w*1e-6} l={cinj_l*1e-6}",
            "CWJ inj in {c_injection}",
            "VIN in 0 0",
        ] + list(INJECTION_STEP)
        control = ["tran 0.05n 40n 0 0.05n"]
        waves, _ = self.simulator.run(f"test charge {charge:.0f} e-", params, body, control, ["i(vin)"])
        return abs(np.trapezoid(waves["i(vin)"], waves["time"])) / ELECTRON

    def discharge(self):
        """The feedback's DC current into IN against OUT - VFBK, with IN and the low pass held at rest."""
        body = [
            "XCSA in out vbp_csa vcas vddp 0 csa",
            "XFB in out vfbk vbp_fb vbn_lp vddp 0 feedback",
            "CDET in 0 {cdet}",
            "XFBS ins outs vfbk vbp_fb vbn_lp vddp 0 feedback",
            "VINS ins 0 0",
            "VOUTS outs 0 0",
            "VNLPS xfbs.nlp 0 0",
        ]
        # The compensation's low pass settles over tens of microseconds, so
        # during a hit its node stays where it rests.
        control = [
            "op",
            "let rest_in = v(in)",
            "let rest_nlp = v(xfb.nlp)",
            "let low = v(vfbk) - 0.15",
            "let high = v(vfbk) + 0.6",
            "alter VINS dc = rest_in",
            "alter VNLPS dc = rest_nlp",
            "dc VOUTS $&low $&high 2m",
            "let difference = v(outs) - v(vfbk)",
            "let current = i(vins)",
        ]
        waves, _ = self.simulator.run("feedback sweep", {}, body, control, ["difference", "current"], "v-sweep")
        return fitting.fit_discharge(waves["difference"], waves["current"])

    def precomparator_body(self, rest):
        return [
            "XDUT in inj hit trim4 trim3 trim2 trim1 trim0 vth",
            "+ vbp_csa vcas vbp_fb vbn_lp vfbk vbp_pc vbp_cmp vbp_dac vref vbr vddp 0 precomp_fixture "
            + self.loads.fixture_parameters(),
            "XCNT0 cnt0 cnt0_n hit cnt0_n rstb vddb 0 sg13g2_dfrbp_1",
            f"VINJ inj_src ramp_src DC {rest:.6g} AC 1",
            "RINJ inj_src inj 50",
        ]

    def precomparator_gain(self, rest):
        """Gain from OUT to OUTP - OUTN and its pole."""
        body = self.precomparator_body(rest) + ["VRAMP ramp_src 0 0"]
        control = [
            "ac dec 20 100k 30meg",
            "let ratio = (v(xdut.outp) - v(xdut.outn))/v(xdut.out)",
            "let hr = real(ratio)",
            "let hi = imag(ratio)",
        ]
        waves, _ = self.simulator.run("precomparator gain", {"dvth": RAMP_DVTH[0]}, body, control, ["hr", "hi"], "frequency")
        return fitting.fit_pole(waves["frequency"], waves["hr"] + 1j * waves["hi"])

    def precomparator_threshold(self, rest, dvth, rate):
        """OUT above rest where HIT fires on a ramp of OUT at the given rate in V/s."""
        body = self.precomparator_body(rest) + ["VRAMP ramp_src 0 PWL(0 0 0.3u 0 {0.3u + 0.15/rate} 0.15)"]
        stop = 0.3e-6 + 0.15 / rate
        control = [f"tran 2n {stop:.6g} 0 0.5n"]
        title = f"precomparator ramp dvth {dvth:.3g} at {rate * 1e-3:.0f} mV/us"
        waves, _ = self.simulator.run(title, {"dvth": dvth, "rate": rate}, body, control, ["v(hit)", "v(xdut.out)"])
        fired = crossings(waves["time"], waves["v(hit)"], 0.5 * self.vdd, "rise")
        if len(fired) == 0:
            raise BenchError(f"HIT never fired on the precomparator ramp at dvth {dvth:.3g}")
        out = waves["v(xdut.out)"]
        start = float(np.interp(0.25e-6, waves["time"], out))
        return float(np.interp(fired[0], waves["time"], out)) - start

    def static_threshold(self, rest, dvth):
        """OUT threshold with the comparator's lag taken out.

        HIT fires a delay after OUT crosses, so a ramp reads high by its rate
        times that delay. Two rates give the threshold at zero rate, and a
        slower ramp would lose part of itself to the high pass.
        """
        fast, slow = (self.precomparator_threshold(rest, dvth, rate) for rate in RAMP_RATES)
        return slow - (fast - slow) * RAMP_RATES[1] / (RAMP_RATES[0] - RAMP_RATES[1])

    def comparator_body(self):
        return [
            "XDUT in inj hit trim4 trim3 trim2 trim1 trim0 vth",
            "+ vbp_csa vcas vbp_fb vbn_lp vfbk vbp_pc vbp_cmp vbp_dac vref vbr vddp 0 comparator_fixture "
            + self.loads.fixture_parameters(),
            "XCNT0 cnt0 cnt0_n hit cnt0_n rstb vddb 0 sg13g2_dfrbp_1",
            "VINJ inj_src 0 0.4",
            "RINJ inj_src inj 50",
        ]

    def comparator_run(self, title, settings, stop):
        control = [f"alterparam {name} = {value:.6g}" for name, value in settings.items()]
        control += ["reset", f"tran 2n {stop:.6g} 0 0.5n", "let vin = v(xdut.cmpp) - v(xdut.outn)"]
        waves, _ = self.simulator.run(title, {"dvth": 0.0}, self.comparator_body(), control, ["v(hit)", "vin"])
        return waves

    def comparator_delays(self):
        """Delays from the trip to HIT, rising and falling, at each overdrive."""
        waves = self.comparator_run("comparator trip", {"vunder": 0.0, "vsweep": 0.015}, 3.3e-6)
        fired = crossings(waves["time"], waves["v(hit)"], 0.5 * self.vdd, "rise")
        if len(fired) == 0:
            raise BenchError("HIT never fired on the comparator ramp")
        trip = float(np.interp(fired[0], waves["time"], waves["vin"]))

        delays = {}
        for edge, start in (("rise", STEP_START), ("fall", -STEP_START)):
            for overdrive in OVERDRIVES:
                final = overdrive if edge == "rise" else -overdrive
                settings = {"vsweep": 0.0, "tramp": 1e-9, "vunder": start, "vtrip": trip, "vod": final}
                waves = self.comparator_run(f"comparator {edge} {overdrive * 1e3:.0f} mV", settings, 0.8e-6)
                began = crossings(waves["time"], waves["vin"], trip, edge)
                switched = crossings(waves["time"], waves["v(hit)"], 0.5 * self.vdd, edge)
                began, switched = began[began > 0.4e-6], switched[switched > 0.4e-6]
                if len(began) == 0 or len(switched) == 0:
                    raise BenchError(f"the comparator did not switch on the {edge} step of {overdrive * 1e3:.0f} mV")
                delays[edge, overdrive] = float(switched[0] - began[0])
        return trip, delays


class Model(PixelSearch):
    """The Verilog-A front end, one ngspice run per injection."""

    name = "model"

    def __init__(self, folder, parameters, vdd, window=DECISION_WINDOW):
        super().__init__(dvth=0.0)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        for stale in self.folder.glob("run[0-9]*.*"):
            stale.unlink()
        self.parameters = dict(parameters, vdd=vdd)
        self.vdd = vdd
        self.window = window
        self.runs = 0

    def card(self, **overrides):
        values = dict(self.parameters, **overrides)
        return ".model frontend pixel_fe " + " ".join(f"{name}={value:.9g}" for name, value in sorted(values.items()))

    def run(self, title, sources, stop, overrides=None):
        self.runs += 1
        lines = [f"* {title}", "NFE in dvth hit frontend", self.card(**(overrides or {}))] + sources
        control = [f"tran {MODEL_STEP:.6g} {stop:.6g}"]
        waves, _ = run_deck(self.folder, f"run{self.runs:03d}", lines, control, ["v(hit)", "v(nfe#out)"])
        return waves

    def injection(self, charge, dvth):
        """Draw the charge out of IN as a 1 ns trapezoid at 10 ns."""
        current = charge * ELECTRON / 1e-9
        return [
            f"IQ in 0 PWL(0 0 10n 0 10.1n {current:.9g} 10.9n {current:.9g} 11n 0)",
            f"VTH dvth 0 {dvth:.9g}",
        ]

    def respond(self, charge, dvth, window=None):
        window = self.window if window is None else window
        waves = self.run(f"model {charge:.0f} e- dvth {dvth:.6g}", self.injection(charge, dvth), 10e-9 + window)
        rises = crossings(waves["time"], waves["v(hit)"], 0.5 * self.vdd, "rise")
        falls = crossings(waves["time"], waves["v(hit)"], 0.5 * self.vdd, "fall")
        return waves, rises, falls

    def decide(self, charge, params):
        if params.get("trim", 16) != 16 or params.get("ileak", 0.0) != 0.0:
            raise BenchError("the model has no trim code or leakage")
        waves, rises, _ = self.respond(charge, params["dvth"])
        return len(rises) > 0 or waves["v(hit)"][0] > 0.5 * self.vdd

    def time_over_threshold(self, charge, dvth):
        waves, rises, falls = self.respond(charge, dvth, PULSE_WINDOW)
        if waves["v(hit)"][0] > 0.5 * self.vdd:
            raise BenchError(f"the model's HIT rests high at dvth {dvth:.4g}")
        if len(rises) == 0:
            raise BenchError(f"the model did not fire at {charge:.0f} e-")
        falls = falls[falls > rises[0]]
        if len(falls) == 0:
            raise BenchError(f"the model's HIT is still high {PULSE_WINDOW * 1e6:.0f} us after {charge:.0f} e-")
        return float(falls[0] - rises[0])

    def comparator_delay(self, edge, overdrive):
        """The model comparator's delay on the block bench's step, driven through dvth."""
        start = -STEP_START if edge == "rise" else STEP_START
        final = overdrive if edge == "rise" else -overdrive
        gain = self.parameters["gain"]
        threshold = self.parameters["v_threshold"]
        per_dvth = self.parameters["threshold_per_dvth"]

        # the comparator input is gain x (OUT - v_threshold - per_dvth x dvth), OUT at rest
        def dvth_for(difference):
            return -(difference / gain + threshold) / per_dvth

        source = (
            f"VTH dvth 0 PWL(0 {dvth_for(start):.9g} 100n {dvth_for(start):.9g} 101n {dvth_for(final):.9g})"
        )
        waves = self.run(f"model comparator {edge} {overdrive * 1e3:.0f} mV", [source], 300e-9, {"tau_precomparator": 1e-13})
        switched = crossings(waves["time"], waves["v(hit)"], 0.5 * self.vdd, edge)
        if len(switched) == 0:
            raise BenchError(f"the model comparator did not switch on the {edge} step")
        began = 100e-9 + 1e-9 * (-start) / (final - start)
        return float(switched[0] - began)


def check_model_loaded():
    spiceinit = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not spiceinit.is_file() or "pixel_fe.osdi" not in spiceinit.read_text():
        raise BenchError(f"{spiceinit} does not load pixel_fe.osdi: build it with make model and list it in [spice] osdi")


def measure_parameters(setup, loads, figures):
    """Every model parameter from block simulations at the corner."""
    blocks = Blocks(setup, loads)

    # feedback discharge
    (i_discharge, v_width, v_balance), misfit = blocks.discharge()
    figures.add("discharge_na", i_discharge * 1e9, 3)
    figures.add("discharge_width_mv", v_width * 1e3, 2)
    figures.add("discharge_balance_mv", v_balance * 1e3, 2)
    figures.add("discharge_misfit_na", misfit * 1e9, 3)

    # preamplifier rise, and Cf along its own pulse
    (cf_ac, tau_rise, _), misfit = blocks.preamplifier_ac()
    figures.add("rise_ns", tau_rise * 1e9, 3)
    figures.add("cf_small_signal_ff", cf_ac * 1e15, 3)
    figures.add("rise_misfit_pct", misfit * 100, 1)
    time, out, rest = blocks.preamplifier_pulse(MAIN_CHARGE)
    injection_factor = blocks.injected_charge(MAIN_CHARGE) / MAIN_CHARGE
    figures.add("injection_factor", injection_factor, 4)
    figures.add("injection_error_pct", 100 * abs(injection_factor - 1), 2)
    peak = float(np.max(out))
    cf = fitting.effective_cf(time, out, lambda volts: i_discharge * np.tanh(volts / v_width), CF_LEVEL * peak)
    figures.add("cf_ff", cf * 1e15, 3)

    # precomparator gain, pole and threshold
    (gain, tau_precomparator), misfit = blocks.precomparator_gain(rest)
    figures.add("precomparator_gain", gain, 3)
    figures.add("precomparator_pole_ns", tau_precomparator * 1e9, 3)
    figures.add("precomparator_misfit_pct", misfit * 100, 1)
    thresholds = [blocks.static_threshold(rest, dvth) for dvth in RAMP_DVTH]
    per_dvth = (thresholds[1] - thresholds[0]) / (RAMP_DVTH[1] - RAMP_DVTH[0])
    v_threshold = thresholds[0] - per_dvth * RAMP_DVTH[0]
    figures.add("threshold_out_mv", v_threshold * 1e3, 3)
    figures.add("threshold_per_dvth", per_dvth, 4)

    # comparator lag
    trip, delays = blocks.comparator_delays()
    for (edge, overdrive), delay in delays.items():
        figures.add(f"comparator_{edge}_{overdrive * 1e3:.0f}mv_ns", delay * 1e9, 3)
    (v_linear, tau_on, tau_off), misfit = fitting.fit_comparator(delays, STEP_START)
    figures.add("comparator_linear_mv", v_linear * 1e3, 2)
    figures.add("comparator_on_ns", tau_on * 1e9, 3)
    figures.add("comparator_off_ns", tau_off * 1e9, 3)
    figures.add("comparator_misfit_pct", misfit * 100, 1)
    figures.add("block_runs", blocks.simulator.runs, 0)

    # The model's comparator sees OUTP - OUTN, whose trip is the comparator's
    # own offset. The precomparator ramp already counts it in v_threshold.
    parameters = {
        "cf": cf,
        "tau_rise": tau_rise,
        "i_discharge": i_discharge,
        "v_width": v_width,
        "gain": gain,
        "tau_precomparator": tau_precomparator,
        "v_threshold": v_threshold,
        "threshold_per_dvth": per_dvth,
        "v_linear": v_linear,
        "tau_on": tau_on,
        "tau_off": tau_off,
    }
    return parameters, delays


def pixel_enc(setup):
    """ENC of the pixel from .noise."""
    simulator = Simulator(setup, "noise", fixture=PIXEL_FIXTURE)
    body = [
        "VINJ inj_src 0 dc {vinj_rest} ac 1 PWL(0 {vinj_rest} 20n {vinj_rest} 21n {vinj_rest - qinj*qe/cinj})",
        "RINJ inj_src inj 50",
    ]
    control = [
        "noise v(xdut.outp, xdut.outn) VINJ dec 20 1k 10G",
        "setplot noise2",
        "let integrated = onoise_total",
        "tran 0.5n 320n",
        "let difference = v(xdut.outp) - v(xdut.outn)",
        "let total_noise = 0*time + noise2.integrated",
    ]
    waves, _ = simulator.run("pixel noise", {"qinj": 1000.0}, body, control, ["difference", "total_noise"])
    before = float(np.interp(19e-9, waves["time"], waves["difference"]))
    peak = float(np.max(waves["difference"][waves["time"] > 20e-9])) - before
    if not peak > 0:
        raise BenchError("the 1 ke- response of OUTP - OUTN does not rise")
    return float(waves["total_noise"][0]) / peak * 1000.0


def bench(figures):
    setup = Setup.from_environment()
    check_model_loaded()
    loads = Loads.from_netlist(setup.netlist)
    figures.add("wiring_from_layout", loads.drawn, 0)

    # model parameters from the blocks
    parameters, delays = measure_parameters(setup, loads, figures)
    model = Model(setup.folder / "model", parameters, setup.vdd)

    # the model comparator against its block
    for (edge, overdrive), delay in delays.items():
        simulated = model.comparator_delay(edge, overdrive)
        figures.add(f"model_{edge}_{overdrive * 1e3:.0f}mv_ns", simulated * 1e9, 3)

    # global threshold for 1 ke- on the model
    dvth, threshold = model.tune()
    figures.add("dvth_mv", dvth * 1e3, 4)
    figures.add("model_threshold_e", threshold, 1)

    # Time the pixel at its own 1 ke- setting, so that both run at the same
    # threshold in electrons.
    pixel = Pixel(setup, "pixel")
    pixel_dvth, pixel_threshold = pixel.tune()
    figures.add("pixel_dvth_mv", pixel_dvth * 1e3, 4)
    figures.add("pixel_threshold_e", pixel_threshold, 1)
    totals = []
    for charge in CHARGES:
        model_tot = model.time_over_threshold(charge, dvth)
        pixel_tot = pixel.time_over_threshold(charge)
        figures.add(f"model_tot_{charge / 1000:.0f}ke_ns", model_tot * 1e9, 2)
        figures.add(f"pixel_tot_{charge / 1000:.0f}ke_ns", pixel_tot * 1e9, 2)
        totals.append((charge, model_tot, pixel_tot))
    main = next(row for row in totals if row[0] == MAIN_CHARGE)
    figures.add("tot_error_signed_pct", 100.0 * (main[1] - main[2]) / main[2], 2)
    figures.add("tot_error_pct", fitting.tot_error_pct(main[1], main[2]), 2)
    figures.add("pixel_extracted", pixel.simulator.extracted, 0)

    # S-curves from the model's threshold and the pixel's ENC
    enc = pixel_enc(setup)
    figures.add("enc_e", enc, 1)
    stable = fitting.stable_threshold(enc, TRIMMED_SPREAD, 3.0, NOISE_PROBABILITY)
    scan = threshold_scan(model, parameters, stable)
    figures.add("stable_threshold_e", stable, 1)
    figures.add("stable_dvth_mv", fitting.setting_for(scan, stable) * 1e3, 3)
    write_curves(setup.folder, totals, scan, stable, enc)
    figures.add("model_runs", model.runs, 0)
    figures.add("pixel_runs", pixel.runs, 0)


def threshold_scan(model, parameters, stable):
    """The model's thresholds at the OUT levels of SCAN_OUT, extended until they bracket the stable threshold."""

    def point(level):
        setting = (level - parameters["v_threshold"]) / parameters["threshold_per_dvth"]
        return setting, model.threshold(0.0, 6000.0, dvth=setting)

    levels = list(SCAN_OUT)
    scan = [point(level) for level in levels]
    while min(threshold for _, threshold in scan) > stable and levels[0] > SCAN_LOWEST:
        levels.insert(0, levels[0] / 2)
        scan.insert(0, point(levels[0]))
    while max(threshold for _, threshold in scan) < stable and levels[-1] < SCAN_HIGHEST:
        levels.append(levels[-1] * 1.5)
        scan.append(point(levels[-1]))
    return scan


def write_curves(folder, totals, scan, stable, enc):
    """Keep the ToT and S-curve data beside the run for the datasheet's plots."""
    lines = ["# charge_e model_tot_ns pixel_tot_ns"]
    lines += [f"{charge:.0f} {model * 1e9:.3f} {pixel * 1e9:.3f}" for charge, model, pixel in totals]
    (Path(folder) / "tot.txt").write_text("\n".join(lines) + "\n")
    lines = [f"# enc_e {enc:.2f} stable_threshold_e {stable:.1f} spread_e {TRIMMED_SPREAD:.0f}", "# dvth_v threshold_e"]
    lines += [f"{setting:.4f} {threshold:.1f}" for setting, threshold in scan]
    (Path(folder) / "thresholds.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(run_bench("model", bench))
