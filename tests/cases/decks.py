import os
import subprocess

HERE = os.path.dirname(os.path.abspath(__file__))
NETWORKS = os.path.join(HERE, "networks.sp")

SP = """rfmeas sp test
.include {networks}
xdut {nodes} {dut}
vport1 p1 0 dc 0 ac 1
rport1 p1 s1 {source}
vsense1 s1 rfin 0
vsense2 s2 rfout 0
rport2 s2 p2 {load}
vport2 p2 0 dc 0 ac 0
.control
set num_threads=1
save v(rfin) v(rfout) i(vsense1) i(vsense2)
ac dec 100 10meg 10g
let gain = abs(v(rfout))
let top = gain ge vecmax(gain)
let fpeak = mean(real(frequency) * top) / mean(top)
let flo = max(fpeak * 0.97, 10e6)
let fhi = min(fpeak * 1.03, 10e9)
let points = floor((fhi - flo) / 1e6) + 2
set flo = $&flo
set fhi = $&fhi
set points = $&points
set filetype = {filetype}
unset appendwrite
write sp_port1.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
set appendwrite
ac lin 201 800meg 1000meg
write sp_port1.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
ac lin $points $flo $fhi
write sp_port1.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
alter vport1 ac = 0
alter vport2 ac = 1
unset appendwrite
ac dec 100 10meg 10g
write sp_port2.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
set appendwrite
ac lin 201 800meg 1000meg
write sp_port2.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
ac lin $points $flo $fhi
write sp_port2.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
.endc
.end
"""

SP_BAND = """rfmeas sp test, the band alone
.include {networks}
xdut {nodes} {dut}
vport1 p1 0 dc 0 ac 1
rport1 p1 s1 {source}
vsense1 s1 rfin 0
vsense2 s2 rfout 0
rport2 s2 p2 {load}
vport2 p2 0 dc 0 ac 0
.control
set num_threads=1
save v(rfin) v(rfout) i(vsense1) i(vsense2)
set filetype = {filetype}
ac lin 201 800meg 1000meg
write sp_port1.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
alter vport1 ac = 0
alter vport2 ac = 1
ac lin 201 800meg 1000meg
write sp_port2.raw v(rfin) v(rfout) i(vsense1) i(vsense2)
.endc
.end
"""

NOISE = """rfmeas nf test
.temp {temp}
.include {networks}
xdut rfin rfout {dut}
vport1 p1 0 dc 0 ac 1
rport1 p1 rfin 50 {source_options}
rport2 rfout 0 50
.control
set num_threads=1
noise v(rfout) vport1 {sweep} 1
setplot noise1
write nf.raw all
.endc
.end
"""

TWO_TONE = """rfmeas ip3 test
.include {networks}
xdut rfin rfout cubic ring={ring}
.param ptone = -45
.param atone = {{sqrt(8 * 50 * 1e-3 * pwr(10, ptone / 10))}}
vtone1 p1 pm dc 0 sin(0 {{atone}} 890meg)
vtone2 pm 0 dc 0 sin(0 {{atone}} 910meg)
rport1 p1 rfin 50
rport2 rfout 0 50
.option reltol=1e-5 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
save v(p1) v(rfout)
tran 10p 125n 20n 10p
write ip3_low.raw v(p1) v(rfout)
alterparam ptone = -35
reset
tran 10p 125n 20n 10p
write ip3_high.raw v(p1) v(rfout)
.endc
.end
"""


# one level a run of a two-tone deck, as python3 -m ip3 runs it, with the macro of the run's own
# netlist; the high level is broken by fail=high
LEVELS = """two-tone test, one level a run
.include setup.spice
xdut rfin s d rfout band ft iref vdd 0 insband_macro
.param ptone = -45
.param atone = {sqrt(8 * 50 * 1e-3 * pwr(10, ptone / 10))}
vtone1 p1 pm dc 0 sin(0 {atone} 890meg)
vtone2 pm 0 dc 0 sin(0 {atone} 910meg)
rport1 p1 rfin 50
rport2 rfout 0 50
.option reltol=1e-5 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
strcmp other $level "high"
if $other = 0
  alterparam ptone = -35
  reset
end
strcmp other $level "$fail"
if $other = 0
  setplot nosuchplot
end
save v(p1) v(rfout)
tran 10p 125n 20n 10p
write ip3_$level[0].raw v(p1) v(rfout)
.endc
.end
"""

# a sign-off netlist whose insband_macro is the cubic of networks.sp from lg to rfout
MACRO = """* cells of a test corner
.include {networks}
.subckt insband_macro lg s d rfout band ft iref vdd vss
xcubic lg rfout cubic a3={a3}
.ends insband_macro
"""


def levels(folder, a3=-533.3333333333, fail="none"):
    """Deck, header and netlist of a two-tone run of python3 -m ip3; returns their paths."""
    deck, header, netlist = (os.path.join(folder, name)
                             for name in ("levels.sp", "header.spice", "cells.spice"))
    with open(deck, "w") as handle:
        handle.write(LEVELS.replace("$fail", fail))
    with open(header, "w") as handle:
        handle.write(".temp 27\n.param vdd=1.8\n")
    with open(netlist, "w") as handle:
        handle.write(MACRO.format(networks=NETWORKS, a3=a3))
    return deck, header, netlist


def run(folder, text):
    """Write a deck into folder and run ngspice there."""
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise RuntimeError(f"ngspice failed in {folder}:\n{done.stdout}\n{done.stderr}")
    return done.stdout


def sp(folder, dut, source=50, load=50, filetype="binary", swap=False, band_only=False):
    nodes = "rfout rfin" if swap else "rfin rfout"
    text = SP_BAND if band_only else SP
    return run(folder, text.format(networks=NETWORKS, dut=dut, nodes=nodes, source=source,
                                   load=load, filetype=filetype))


def noise(folder, temp, source_options="", dut="att6", sweep="lin 1 900meg 900meg"):
    return run(folder, NOISE.format(networks=NETWORKS, temp=temp, dut=dut, sweep=sweep,
                                    source_options=source_options))


def two_tone(folder, ring=0):
    return run(folder, TWO_TONE.format(networks=NETWORKS, ring=ring))
