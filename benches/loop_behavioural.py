"""Behavioural stand-in of the loop, to check the loop numbers before the transistor blocks."""
import argparse
import sys
from pathlib import Path

import numpy as np

from seiq import kit, loopfit, measure, spice

F_REF = 75e6
N_DIV = 8
ICP = 50e-6
R1 = 30.9e3
C1 = 10.3e-12
C2 = 0.25e-12
KV = 65e6
F_CENTRE = 600e6


def deck(f_start_offset, phase_ps, step_at, step_pct, stop):
    period = 1 / F_REF
    period_step = 1 / (F_REF * (1 + step_pct / 100))
    cycles = int(step_at / period)
    edges = []
    t = phase_ps * 1e-12 + 1e-9
    for _ in range(cycles):
        edges.append(t)
        t += period
    while t < stop:
        edges.append(t)
        t += period_step
    pwl = ["0 0"]
    for edge in edges:
        pwl += [f"{edge:.5e} 0", f"{edge + 0.1e-9:.5e} 1.8", f"{edge + period / 2:.5e} 1.8",
                f"{edge + period / 2 + 0.1e-9:.5e} 0"]
    pwl_text = "\n+ ".join(" ".join(pwl[k:k + 4]) for k in range(0, len(pwl), 4))
    f0 = F_CENTRE * (1 + f_start_offset / 100)
    return f"""* seiq loop, behavioural stand-ins
vref ref 0 pwl(
+ {pwl_text} )

* phase detector
aref [ref div] [refd divd] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9)
aup one refd zero rst up upn dff
adn one divd zero rst dn dnn dff
.model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
ahigh one pull
.model pull d_pullup
alow zero down
.model down d_pulldown
areset [up dn] rst and
.model and d_and(rise_delay=250e-12 fall_delay=1e-12)
aout [up dn] [va_up va_dn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

* pump and filter
bcp 0 vctrl i = {ICP}*(v(va_up) - v(va_dn))
r1 vctrl x {R1}
c1 x 0 {C1}
c2 vctrl 0 {C2}

* oscillator phase in cycles, divided by 8
bph 0 ph i = {f0} + {KV}*(v(vctrl) - 0.9)
cph ph 0 1
bdiv div 0 v = 0.9*(1 + tanh(20*sin(2*pi*v(ph)/{N_DIV})))

.ic v(vctrl)=0.9 v(x)=0.9 v(ph)=0
.tran 10p {stop} uic
{spice.control(['run', 'wrdata ref_div.txt v(ref) v(div) v(vctrl)'])}
.end
"""


def run(workdir, f_start_offset=0.5, phase_ps=1500, step_pct=2.0, step_at=3e-6, stop=7e-6):
    text = deck(f_start_offset, phase_ps, step_at, step_pct, stop)
    spice.run(text, workdir, "loop_behavioural")
    time, values = spice.read_wrdata(Path(workdir) / "ref_div.txt")
    return time, values


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", action="store_true")
    args = parser.parse_args(argv)
    workdir = kit.ROOT / "build" / "runs" / "loop_behavioural"
    time, values = run(workdir)
    ref = measure.crossings(time, values[:, 0], 0.9, "rise")
    div = measure.crossings(time, values[:, 1], 0.9, "rise")
    locked = measure.phase_error(ref[(ref > 5e-9) & (ref < 3e-6)], div[div < 3e-6 + 6e-9])
    lock = {"start_error_ps": measure.worst(locked.errors[:3])[0] * 1e12,
            "lock_error_ps": locked.lock_error * 1e12, "lock_ppm": abs(locked.ppm)}
    fit = loopfit.fit_step(div[div > 3e-6 - 0.2e-6], 3e-6, F_REF * N_DIV * 0.02 / N_DIV)
    wn_theory = np.sqrt(ICP * KV / (N_DIV * C1))
    lines = [
        f"start_error_ps = {lock['start_error_ps']:.1f}",
        f"lock_error_ps = {lock['lock_error_ps']:.2f}",
        f"lock_ppm = {lock['lock_ppm']:.2f}",
        f"fn_theory_mhz = {wn_theory / 2 / np.pi / 1e6:.3f}",
        f"zeta_theory = {R1 * C1 * wn_theory / 2:.3f}",
        f"fn_fit_mhz = {fit['wn'] / 2 / np.pi / 1e6:.3f}",
        f"zeta_fit = {fit['zeta']:.3f}",
        f"settle_ns = {fit['settle_ns']:.1f}",
    ]
    print("\n".join(lines))
    if args.record:
        out = kit.ROOT / "doc" / "runs" / "loop_behavioural.txt"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("Written by `python3 -m benches.loop_behavioural --record` (make loop-behavioural).\n"
                       "Behavioural stand-ins in ngspice (XSPICE phase detector, ideal pump, R and C filter,\n"
                       "phase-integrator oscillator), not transistors. Lock from a 0.5% frequency and 1.5 ns\n"
                       "phase offset, then a 2% reference frequency step at 3 us.\n\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
