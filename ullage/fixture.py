from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 3.2e-9
FIRST_RISE = 0.25e-9
TAPS = 33


def rise(number):
    """Mid-swing time of the reference rising edge number."""
    return FIRST_RISE + number * PERIOD


def taps(count=TAPS):
    return " ".join(f"tap{k}" for k in range(count))


def code_sources(code, done, prefix="", fine=False):
    lines = [f"v{prefix}code{bit} {prefix}code{bit}_s 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(7)]
    lines += [f"r{prefix}code{bit} {prefix}code{bit}_s {prefix}code{bit} 1k" for bit in range(7)]
    for name, level in (("fine", fine), ("done", done)):
        lines += [f"v{prefix}{name} {prefix}{name}_s 0 {{vdd*{int(bool(level))}}}", f"r{prefix}{name} {prefix}{name}_s {prefix}{name} 1k"]
    return lines


def reference():
    """312.5 MHz reference and its complement, each behind 50 ohm with 100 ps edges; rises at 0.2 ns."""
    return ["vref ref_s 0 pulse(0 {vdd} 0.2n 100p 100p 1.5n 3.2n)", "rref ref_s ref 50",
            "vrefb refb_s 0 pulse({vdd} 0 0.2n 100p 100p 1.5n 3.2n)", "rrefb refb_s refb 50"]


def controls(mode):
    """arm, disarm and op as the logic drives them, changing on falling reference edges.

    launch: held in reset for one period, armed for the launch at the second rising edge.
    first: latch cleared by .ic and armed from the start, so the first rising edge launches.
    operate: armed with op high, so the line carries the reference.
    """
    def fall(number, late=0.0):
        return f"{(FIRST_RISE + 1.6e-9 + number * PERIOD + late) * 1e9:.4f}n"

    edge = 80e-12
    if mode == "launch":
        arm = f"pwl(0 0 {fall(0)} 0 {fall(0, edge)} {{vdd}} {fall(1)} {{vdd}} {fall(1, edge)} 0)"
        disarm = f"pwl(0 {{vdd}} {fall(0)} {{vdd}} {fall(0, edge)} 0 {fall(1)} 0 {fall(1, edge)} {{vdd}})"
        op = "dc 0"
    elif mode == "first":
        arm, disarm, op = "dc {vdd}", "dc 0", "dc 0"
    elif mode == "operate":
        arm, disarm, op = "dc {vdd}", f"pwl(0 {{vdd}} {fall(0)} {{vdd}} {fall(0, edge)} 0)", "dc {vdd}"
    else:
        raise ValueError(f"mode is launch, first or operate, not {mode!r}")
    lines = [".ic v(xline.q)=0"] if mode == "first" else []
    for name, wave in (("arm", arm), ("disarm", disarm), ("op", op)):
        lines += [f"v{name} {name}_s 0 {wave}", f"r{name} {name}_s {name} 200"]
    return lines


def line_and_dac(code, done, mode, loaded=range(TAPS), fine=False):
    """Bias and line at one code, with the bench tap load on the taps named in loaded."""
    lines = [f'.include "{ROOT / "tb" / "tap_load.spice"}"', "vdd vdd 0 {vdd}",
             "iref vdd iref {20u*iref_scale}", "rsource vdd iref 10meg"]
    lines += reference() + controls(mode) + code_sources(code, done, fine=fine)
    lines.append("xdac iref " + " ".join(f"code{bit}" for bit in range(7)) + " fine done vbn vbp vdd 0 starve_dac")
    # the replica head of the line held reset
    lines.append("xline ref refb ref refb arm disarm op 0 vdd vbn vbp " + taps() + " rclk vdd 0 delay_line")
    lines += [f"xload{k} tap{k} vdd 0 tap_load" for k in loaded]
    return "\n".join(lines)


def selects(name, tap):
    return [f"v{name}{bit} {name}{bit}_s 0 {{vdd*{(tap >> bit) & 1}}}\nr{name}{bit} {name}{bit}_s {name}{bit} 1k" for bit in range(5)]


def gate_chain(open_tap, close_tap):
    """Gate former on taps 0 to 31 and the front end with the bench SPAD, no photon."""
    lines = [f'.include "{ROOT / "tb" / "spad.spice"}"', "vddh vddh 0 {vddh}", "vcathode cathode 0 {20 + 2.5}",
             "vphoton photon 0 0", "vclr clr_s 0 0", "rclr clr_s clr 200"]
    lines += selects("osel", open_tap) + selects("csel", close_tap)
    lines += [f"xwtap{k} tap{k} 0 cparasitic c=4f" for k in range(32)]
    lines.append("xgate " + taps(32) + " " + " ".join(f"osel{b}" for b in range(5)) + " "
                 + " ".join(f"csel{b}" for b in range(5)) + " gate vdd 0 gate_former")
    lines += ["xwgate gate 0 cparasitic c=15f", "xfront gate clr spad count vdd vddh 0 spad_frontend",
              "xwspad spad 0 cparasitic c=10f", "xspad cathode spad photon 0 spad_model v_bd=20",
              "xcount count_out count vdd 0 sg13g2_buf_1"]
    return "\n".join(lines)


LOGIC_START = 2e-9


def logic(start=LOGIC_START):
    """The calibration logic in Icarus; its outputs drive the core through 200 ohm."""
    codes = " ".join(f"code{bit}" for bit in reversed(range(7)))
    digital = " ".join(f"d_code{bit}" for bit in reversed(range(7)))
    lines = ["vrst rst_s 0 pwl(0 0 1n 0 1.1n {vdd})", f"vstart start 0 pwl(0 0 {start * 1e9:g}n 0 {start * 1e9 + 0.1:g}n {{vdd}})",
             "aadc [ref rst_s start early] [d_ref d_rst d_start d_early] logic_in",
             ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
             f"alogic [d_early d_start d_rst d_ref] [d_clear d_en d_op d_disarm d_arm d_done d_fine {digital}] ullage",
             f'.model ullage d_cosim simulation="ivlng" sim_args=["{ROOT / "build" / "rtl" / "ullage_cosim.vvp"}"] delay=100p',
             f"adac [d_clear d_en d_op d_disarm d_arm d_done d_fine {digital}] [clear_d en_d op_d disarm_d arm_d done_d fine_d "
             + " ".join(f"code{bit}_d" for bit in reversed(range(7))) + "] logic_out",
             ".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p"]
    for name in ["clear", "en", "op", "disarm", "arm", "done", "fine", *codes.split()]:
        lines.append(f"r{name}_d {name}_d {name} 200")
    return lines


def calibration_loop():
    """Line, bias and detector under the logic, taps loaded as by the muxes."""
    lines = [f'.include "{ROOT / "tb" / "tap_load.spice"}"', "vdd vdd 0 {vdd}",
             "iref vdd iref {20u*iref_scale}", "rsource vdd iref 10meg"]
    lines += reference() + logic()
    lines.append("xdac iref " + " ".join(f"code{bit}" for bit in range(7)) + " fine done vbn vbp vdd 0 starve_dac")
    lines.append("xline ref refb ref refb arm disarm op en clear vbn vbp " + taps() + " rclk vdd 0 delay_line")
    lines.append("xdet rclk tap32 en clear early vdd 0 phase_detector")
    lines += [f"xload{k} tap{k} vdd 0 tap_load" for k in range(TAPS - 1)]
    # rclk and tap 32 outside the detector, as in the top
    lines += ["xload_rclk rclk vdd 0 detector_tap_load", "xload32 tap32 vdd 0 detector_tap_load"]
    return "\n".join(lines)


SELECT_EDGE = 80e-12


def stepped_selects(name, steps, edge=SELECT_EDGE):
    """Select bits behind 1 kohm that step to each tap at its time; steps is [(time, tap), ...] from 0."""
    if not steps or steps[0][0] != 0:
        raise ValueError("the first step is the tap at time 0")
    times = [when for when, _ in steps]
    if any(later <= earlier + edge for earlier, later in zip(times, times[1:])):
        raise ValueError("steps must be in time order, more than one edge apart")
    lines = []
    for bit in range(5):
        levels = [(tap >> bit) & 1 for _, tap in steps]
        points = [f"0 {{vdd*{levels[0]}}}"]
        for (when, _), old, new in zip(steps[1:], levels, levels[1:]):
            if new != old:
                points += [f"{when * 1e9:.4f}n {{vdd*{old}}}", f"{(when + edge) * 1e9:.4f}n {{vdd*{new}}}"]
        lines.append(f"v{name}{bit} {name}{bit}_s 0 pwl({' '.join(points)})\nr{name}{bit} {name}{bit}_s {name}{bit} 1k")
    return lines


def stepped_gate_chain(open_steps, close_steps):
    """The gate chain of gate_chain with its OPEN and CLOSE selects stepping in time."""
    fixed = "\n".join(selects("osel", open_steps[0][1]) + selects("csel", close_steps[0][1]))
    stepped = "\n".join(stepped_selects("osel", open_steps) + stepped_selects("csel", close_steps))
    chain = gate_chain(open_steps[0][1], close_steps[0][1])
    if chain.count(fixed) != 1:
        raise ValueError("gate_chain no longer holds its select sources as one block")
    return chain.replace(fixed, stepped)
