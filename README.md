# insband

insband is a dual-band low-noise amplifier hard macro in SKY130 for the cellular receiver of an
automotive telematics gateway. One inductively degenerated common-source (IDCS) core covers
800 to 1000 MHz and 1800 to 2200 MHz. The band pin bypasses a series MIM gate capacitor and
switches a MIM bank into the drain tank, so the input resonance moves by 2.2 times while the
real part of the input, gm·Ls/Ct, stays where it is. The macro runs from one 1.62 to 1.98 V
supply over -40 to 125 C, takes a 100 uA reference current, and drives the mixer's 50 ohm input.

```
 50 ohm source, 150 fF pad                              150 fF pad, 50 ohm mixer input
        |                                                               ^
 rfin --Lg--rw--[gatecap]--G--[idcs: M1 + Cex, M2 cascode]--D--[buffer]--+-- rfout
                A Cs||Msw B Cdc          |                   |
                Ra, Rb to vss           rw--Ls to vss      Ld to vdd, [tank] Cfix + Cbank/Rbank/Mbk

 iref --[bias]-- g (through Rg), vbn (buffer sink)
 band --[ctrl]-- lb_on (Msw, Mbk)           band = 0: 800 to 1000 MHz    band = 1: 1800 to 2200 MHz
```

## Results

From `signoff run` of signoff/insband.toml, signoff/insband_crossings.toml and
signoff/insband_core.toml on the committed design (2026-12-23). The core (idcs, gatecap and tank)
is drawn by layout/core.py, and every figure below is simulated on its netlist as Magic extracts
it, with capacitance only, while the buffer, bias and band logic are schematics. signoff's own
tables call these runs "on the schematic" because those three blocks are not drawn. The
Verilog-A model and the band logic are not built. The worst value over the four corners (tt,
ss_hot, ss_cold, ff_cold) is given, with the corner where it occurs.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| S21 at 900 MHz, low band, typical | at least 10 dB | 15.8 dB | tt | extracted core |
| S21 at 2 GHz, high band, typical | at least 10 dB | 16.1 dB | tt | extracted core |
| S21, least over 800 to 1000 MHz | at least 8 dB | 8.81 dB | ss_hot | extracted core |
| S21, least over 1800 to 2200 MHz | at least 8 dB | 10.8 dB | ss_hot | extracted core |
| S11, greatest over 800 to 1000 MHz | at most -6 dB | -6.94 dB | ff_cold | extracted core |
| S11, greatest over 1800 to 2200 MHz | at most -6 dB | -6.52 dB | ss_hot | extracted core |
| S21 peak, low band | 800 to 1000 MHz | 862 to 956 MHz | ff_cold, ss_cold | extracted core |
| S21 peak, high band | 1800 to 2200 MHz | 1919 to 2025 MHz | ss_hot, ss_cold | extracted core |
| Noise figure at 900 MHz | at most 5.0 dB | 4.66 dB | ss_hot | extracted core |
| Noise figure at 2 GHz | at most 5.0 dB | 4.68 dB | ss_hot | extracted core |
| IIP3 at 900 MHz | at least -12 dBm | -8.1 dBm | ss_cold | extracted core |
| IIP3 at 2 GHz | at least -12 dBm | -9.6 dBm | ss_cold | extracted core |
| Rollett k, 10 MHz to 10 GHz, low band | above 1 | 173 | ff_cold | extracted core |
| Rollett k, 10 MHz to 10 GHz, high band | above 1 | 23.6 | ff_cold | extracted core |
| Power, greater band, typical | at most 30 mW | 29.1 mW | tt | extracted core |
| S21 (low, high) and S11 (low, high) under mismatch, 12 samples | as above | 13.0, 13.4, -7.42, -8.20 dB | tt | extracted core |
| S21, least, at the crossings (low band) | at least 8 dB | 8.27 dB | ff_hot_caphigh | extracted core |
| S11, greatest, at the crossings (both bands) | at most -6 dB | -6.09 dB | ff_cold_caplow | extracted core |
| IIP3 at the crossings | at least -12 dBm | -8.7 dBm | ff_cold_caplow | extracted core |
| Noise figure at typical, 900 MHz and 2 GHz (stretch) | at most 3.5 dB | 2.76 and 3.02 dB | tt | extracted core |
| S11 at 900 MHz and 2 GHz (stretch) | at most -10 dB | -10.20 and -10.06 dB | ss_cold, ss_hot | extracted core |
| Core area (signoff/insband_core.toml) | at most 0.12 mm2 | 0.0524 mm2 | | layout |
| Model against transistors | within 1 dB | not built | | |
| Band logic bench, reset test and flow | 0 failures, no negative slack | not built | | |

The amplifier has no feedback loop and no self-biased block: the bias is a current mirror fed
from the reference current, so Rollett k covers stability and the bias needs no start-up circuit.
The drawn core is clean in Magic's full rules and the kit's KLayout deck and matches its
schematic in LVS (signoff/insband_core.toml, SIGNOFF PASS). Its extracted netlist holds 526
transistors, one a finger, which makes the two-tone transient of ip3_hb at ss_hot take 2 min 27 s
against 4 s on the schematic.

Rows that are not met or not built yet stand in [signoff/pending](signoff/pending), which CI
prints. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Sign-off

The project needs the `signoff` command on the PATH, with ngspice, Magic, netgen, KLayout, the
SKY130 kit under `$PDK_ROOT` and Python 3 with venv. Only a last line of `SIGNOFF PASS` is signed off; while rows
stand in signoff/pending a run ends in `SIGNOFF OPEN`.

Two commands do all the set-up on a fresh machine:

    make signoff     # builds the Python environment and the core's GDS, then signoff run signoff/insband.toml
    make test        # builds the Python environment, then the tests of rfmeas

`make gds` draws the core into build/gds/insband_core.gds, and `make layout-png` renders
doc/img/layout.png from it. `make signoff CONFIG=signoff/insband_core.toml` runs DRC, LVS and the
extraction of the core alone. `make sim BENCH=sp_hb CORNER=ss_hot` runs one bench at one corner. `make probes CORNER=ss_hot`
prints the operating point of Msw and M1 (overdrive, on-resistance, current, gm, cgs and cgd) on
the schematic, and `CONFIG=signoff/insband_crossings.toml` gives it the crossing corners. Its
configuration, benches/probes.toml, includes the sign-off configuration and adds the probes
bench, so no sign-off run sees the probes. `make sweep-msw` repeats the width sweep of the band
switch into doc/msw_sweep.csv, and `make crossings` runs every bench at
the four crossing corners of signoff/insband_crossings.toml into doc/crossings.csv. `make datasheet` renews the
datasheet's table and plot from the last signoff runs. `.ci/run` runs the tests, then every configuration
in signoff/, then prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: insband (top), insband_core, idcs, gatecap, tank, buffer, bias, ctrl, ind_q12 |
| layout/ | core.py, the klayout.db script that draws insband_core, reading its MIM sizes from ip/ |
| benches/ | ngspice testbenches: sp_lb, sp_hb, nf_lb, nf_hb, ip3_lb, ip3_hb, power, and the operating point probes |
| rfmeas/ | measurement package (numpy, scipy, scikit-rf) that turns raw files into figures |
| tests/ | pytest tests of rfmeas, with their inputs in tests/cases/; planted faults (bypass_inverted, core_gate_open) in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| scripts/ | the switch width sweep, the crossings sweep, the datasheet table and plots, the layout picture |
| doc/ | datasheet, design review, notes on each design failure |
