#!/usr/bin/env python3
"""sa_offset: input offset of the sense core, one mismatch sample a run.

The core (yansa_sense, from $SIGNOFF_NETLIST: extracted where it is drawn)
drives its real next stage, the schematic of yansa_dout_latch included from
spice/ (DOUT with 2 fF of wire and 5 fF of load), and sees 30 fF per bitline
(wire estimate). CLK low precharges the bitlines through the core's own trio; with
CLK high, two bench sources step the bitlines through 3 kohm each (standing
for a cell's read path) to VDD - 50 mV + split/2 (BL) and VDD - 50 mV -
split/2 (BLB), a read's common mode; SAE then rises from a kit buffer and
the decision is read from DOUT (high: BLB was judged lower, DT won) at the
end of SAE's high time in the column's cycle (4.5 ns). Near balance the latch
decides slowly (over 1 ns at ss, -40 C), and a DOUT read earlier keeps the
latch's previous bit: a bias of +5.5 mV from DOUT low, -8.9 mV from DOUT high.

A trim search in one ngspice run (alterparam, reset, tran): both ends of
+-40 mV first, then 8 bisection steps (resolution 0.3 mV, against a 10 mV sigma) for the split at
which the decision flips.

Sign convention: offset_mv = v(BL) - v(BLB) at the flip, in mV. Positive
means BL must sit that much above BLB for the decision to balance, i.e. the
amplifier leans towards reading 0 (DC).

Prints offset_mv; exits non-zero if ngspice fails or the search did not see
both decisions at its ends.
"""
import os
import re
import subprocess
import sys

STEPS = 8
SPAN = 0.040  # V, each side
T_END = 5.6   # ns: SAE rises at 1.1 ns and stays high 4.5 ns, as in a read cycle
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BENCH = """.include {header}
.include {netlist}
.include {latch}
.include {stdcells}
.param split=0
vdd vdd 0 {{vdd}}
* bench supply for the kit buffers that drive CLK and SAE
vbench vbench 0 {{vdd}}
vclk clki 0 pwl(0 0 0.30n 0 0.33n {{vdd}})
vsae saei 0 pwl(0 0 1.10n 0 1.13n {{vdd}})
xbclk clk clki vbench 0 sg13g2_buf_2
xbsae sae saei vbench 0 sg13g2_buf_2
* write path idle: WE low, WBL/WBLB held at VDD through the driver's
* resistance (about 150 ohm)
vwe we 0 0
rwbl wbl vdd 150
rwblb wblb vdd 150
* input: bench sources through 3 kohm, stepped after CLK rises
vbls bls 0 pwl(0 {{vdd}} 0.35n {{vdd}} 0.40n {{vdd-0.05+split/2}})
vblbs blbs 0 pwl(0 {{vdd}} 0.35n {{vdd}} 0.40n {{vdd-0.05-split/2}})
rbl bls bl 3k
rblb blbs blb 3k
* wire estimate: bitline 30 fF each
cbl bl 0 30f
cblb blb 0 30f
xsa bl blb clk sae we wbl wblb dt dc vdd 0 yansa_sense
xdl dt dc sae dout vdd 0 yansa_dout_latch
* wire estimate 2 fF plus 5 fF of load on DOUT
cdout dout 0 7f
* stated start: bitlines and latch nodes precharged, DOUT low
.ic v(bl)={{vdd}} v(blb)={{vdd}} v(xsa.sal)={{vdd}} v(xsa.salb)={{vdd}} v(xdl.q)=0 v(xdl.qb)={{vdd}}
"""

DECK = "* sa_offset: sense core offset trim search\n" + BENCH + """.control
set num_threads=1
save dout vdd
* search state lives in the const plot (a tran makes a new current plot)
let lo = -{span}
let hi = {span}
let k = 0
alterparam split = $&lo
reset
tran 5p {t_end}n 0 20p
let dd = v(dout)[length(v(dout)) - 1] gt 0.5 * v(vdd)[length(v(vdd)) - 1]
set dv = $&dd
setplot const
destroy all
echo sa_step lo $&lo $dv
alterparam split = $&hi
reset
tran 5p {t_end}n 0 20p
let dd = v(dout)[length(v(dout)) - 1] gt 0.5 * v(vdd)[length(v(vdd)) - 1]
set dv = $&dd
setplot const
destroy all
echo sa_step hi $&hi $dv
while k lt {steps}
  let mid = (lo + hi) / 2
  alterparam split = $&mid
  reset
  tran 5p {t_end}n 0 20p
  let dd = v(dout)[length(v(dout)) - 1] gt 0.5 * v(vdd)[length(v(vdd)) - 1]
  set dv = $&dd
  setplot const
  destroy all
  echo sa_step mid $&mid $dv
  if $dv
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let off = (lo + hi) / 2 * 1000
echo sa_result $&off
.endc
.end
"""


def included():
    """The DOUT latch and the kit's standard cells, which BENCH includes."""
    pdk = os.environ["PDK_ROOT"]
    return {"latch": os.path.join(ROOT, "spice/yansa_dout_latch.spice"),
            "stdcells": os.path.join(pdk, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")}


def main():
    sdir = os.environ.get("SIGNOFF_DIR", ".")
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       **included(), span=SPAN, steps=STEPS, t_end=T_END)
    path = os.path.join(sdir, "sa_offset.sp")
    with open(path, "w") as f:
        f.write(deck)
    run = subprocess.run(["ngspice", "-b", "sa_offset.sp"], cwd=sdir, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(sdir, "sa_offset.log"), "w") as f:
        f.write(log)
    steps = re.findall(r"^sa_step (\w+) (\S+) (\S+)", log, re.M)
    result = re.findall(r"^sa_result (\S+)", log, re.M)
    bad = re.search(r"error|too small|singular", log, re.I)
    if run.returncode != 0 or bad or len(steps) != STEPS + 2 or len(result) != 1:
        sys.stderr.write("sa_offset: ngspice failed (see sa_offset.log)\n")
        return 1
    dec = {s[0]: float(s[2]) for s in steps[:2]}
    if not (dec["lo"] == 0 and dec["hi"] == 1):
        sys.stderr.write("sa_offset: the search did not see both decisions within +-%g mV\n" % (SPAN * 1e3))
        return 1
    print("offset_mv = %.3f" % float(result[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
