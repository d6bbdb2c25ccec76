# insband

insband is a dual-band low-noise amplifier hard macro in SKY130 for the cellular receiver of an
automotive telematics gateway. One inductively degenerated common-source (IDCS) core covers
800 to 1000 MHz and 1800 to 2200 MHz. The band pin bypasses a series MIM gate capacitor and
switches a MIM bank into the drain tank. The input resonance then sits at 1184 MHz (60.5 ohm) in
the low band and at 1905 MHz (30.0 ohm) in the high band, 1.61 times apart (extracted core at tt,
the datasheet's resonance table). The low band is matched on the upper skirt of its resonance,
with the bypass switch's 21 to 34 ohm in its real part. The macro runs from one 1.62 to 1.98 V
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
signoff/insband_core.toml on the committed design (2026-12-23). The Source column says where each
figure comes from:

- **extracted core**: simulated on the core (idcs, gatecap and tank) as Magic extracts it from
  the layout of layout/core.py, with capacitance only, and the buffer, bias and band logic as
  schematics. signoff's own tables call these runs "on the schematic" because those three blocks
  are not drawn.
- **model**: the Verilog-A model fitted at the same corner.
- **RTL, flow**: the band logic's RTL in Icarus, or its netlist routed by the stock OpenROAD flow.
- **layout**: the drawn core itself.

The worst value over the four corners (tt, ss_hot, ss_cold, ff_cold) is given, with the corner
where it occurs.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| S21 at 900 MHz, low band, typical | at least 10 dB | 15.8 dB | tt | extracted core |
| S21 at 2 GHz, high band, typical | at least 10 dB | 16.1 dB | tt | extracted core |
| S21, least over 800 to 1000 MHz | at least 8 dB | 8.81 dB | ss_hot | extracted core |
| S21, least over 1800 to 2200 MHz | at least 8 dB | 10.8 dB | ss_hot | extracted core |
| S11, greatest over 800 to 1000 MHz | at most -6 dB | -6.95 dB | ff_cold | extracted core |
| S11, greatest over 1800 to 2200 MHz | at most -6 dB | -6.57 dB | ss_hot | extracted core |
| S21 peak, low band | 800 to 1000 MHz | 862 to 956 MHz | ff_cold, ss_cold | extracted core |
| S21 peak, high band | 1800 to 2200 MHz | 1920 to 2025 MHz | ss_hot, ss_cold | extracted core |
| Noise figure at 900 MHz | at most 5.0 dB | 4.66 dB | ss_hot | extracted core |
| Noise figure at 2 GHz | at most 5.0 dB | 4.66 dB | ss_hot | extracted core |
| IIP3 at 900 MHz | at least -12 dBm | -8.1 dBm | ss_cold | extracted core |
| IIP3 at 2 GHz | at least -12 dBm | -9.6 dBm | ss_cold | extracted core |
| Rollett k, 10 MHz to 10 GHz, low band | above 1 | 173 | ff_cold | extracted core |
| Rollett k, 10 MHz to 10 GHz, high band | above 1 | 23.6 | ff_cold | extracted core |
| Power, greater band, typical | at most 30 mW | 29.1 mW | tt | extracted core |
| S21 (low, high) and S11 (low, high) under mismatch, 12 samples | as above | 13.0, 13.4, -7.42, -8.19 dB | tt | extracted core |
| S21, least, at the crossings (low band) | at least 8 dB | 8.27 dB | ff_hot_caphigh | extracted core |
| S11, greatest, at the crossings (both bands) | at most -6 dB | -6.10 dB | ff_cold_caplow | extracted core |
| IIP3 at the crossings | at least -12 dBm | -8.7 dBm | ff_cold_caplow | extracted core |
| Model against transistors, S21 at 900 MHz and 2 GHz | within 1 dB | 0.010 and 0.013 dB | ss_hot | model against extracted core |
| Band logic testbench, failed checks | 0 | 0 of 50 | | RTL |
| Band logic power-up test, unknown outputs | 0 | 0 of 303 samples | | RTL |
| Band logic routing violations | 0 | 0 | | flow |
| Band logic setup slack, slow and fast, 5% derate | at least 0 | 16.5 and 18.7 ns | | flow |
| Band logic hold slack, slow and fast, 5% derate | at least 0 | 1.49 and 0.69 ns | | flow |
| S21 change from 200 ns after a band toggle to settled (project row) | at most 1 dB | 0.004 (low), 0.26 (high) dB | ss_cold, ss_hot | extracted core |
| Supply settling after a band toggle (project row) | at most 200 ns | 37 (low), 119 (high) ns | ss_cold, ff_cold | extracted core |
| Noise figure at typical, 900 MHz and 2 GHz (stretch) | at most 3.5 dB | 2.76 and 3.02 dB | tt | extracted core |
| S11 at 900 MHz and 2 GHz (stretch) | at most -10 dB | -10.20 and -10.14 dB | ss_cold, ss_hot | extracted core |
| Core area (signoff/insband_core.toml) | at most 0.12 mm2 | 0.0524 mm2 | | layout |

The amplifier has no feedback loop and no self-biased block: the bias is a current mirror fed
from the reference current, so Rollett k covers stability and the bias needs no start-up circuit.
It powers up in 7 to 9 us from the supply ramp (mode bench), because the gate feed charges the DC
block. The drawn core is clean in Magic's full rules and the kit's KLayout deck and matches its
schematic in LVS (signoff/insband_core.toml, SIGNOFF PASS). Its extracted netlist holds 526
transistors, one a finger, which makes the two-tone transient of ip3_hb at ss_hot take 2 min 27 s
against 4 s on the schematic.

Every row of the specification is built and met, so [signoff/pending](signoff/pending), which CI
prints, is empty. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Blocks and ports

One block a file, under ip/. The three inductors are the lumped model ind_q12 and sit outside the
drawn core.

| Cell | Ports | Holds |
|---|---|---|
| insband | rfin rfout band iref vdd vss | top: insband_core, buffer, bias, ctrl, Lg, Ls, Ld and the drawn series resistances xrw_lg and xrw_s |
| insband_core | lg s d g lb_on vdd vss | idcs, gatecap and tank; drawn by layout/core.py |
| idcs | g s d vdd vss | M1 nfet_01v8 with Cex cap_mim_m3_1 from g to s, cascode M2 |
| gatecap | lg g lb_on vss | Cs, the bypass switch Msw with its poly gate feed, Ra and Rb res_high_po, the DC block Cdc |
| tank | d vdd lb_on vss | Cfix with Rfix, the bank Cbank with Rbank and its switch Mbk, the de-Q resistor Rdeq |
| buffer | d rfout vbn vdd vss | source follower Msf, sink Mn, output MIM Cout |
| bias | iref g vbn vdd vss | mirror reference xmref with xrref, res_high_po gate feed Rg, MIM decoupling, sink filter |
| ctrl | band lb_on vdd vss | sky130_fd_sc_hd__clkdlybuf4s15_1, inv_2 and buf_16, the cells of insband_ctrl's routed netlist in the same order |
| insband_ctrl (rtl/insband_ctrl.sv) | band lb_on | lb_on = !band; the flow's netlist holds the three cells that ctrl holds |
| ind_q12 | a b | inductor with series and parallel loss, Q of 12 at 900 MHz and 2 GHz |
| insband (model/insband.va) | rfin rfout band vdd vss | Verilog-A model of the whole amplifier, both bands |

## Sign-off

The project needs the `signoff` command on the PATH, with ngspice, OpenVAF, Magic, netgen,
KLayout, Icarus Verilog, Yosys, OpenROAD with OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME`,
the SKY130 kit under `$PDK_ROOT` and Python 3 with venv. Only a last line of `SIGNOFF PASS` is
signed off. While a row of the specification stands in signoff/pending, a run ends in `SIGNOFF
OPEN`.

Two commands do all the set-up on a fresh machine:

    make signoff     # builds the Python environment, the core's GDS and the model, then signoff run signoff/insband.toml
    make test        # builds the Python environment, then the tests of rfmeas, the model fit, the blocker record and the logic and flow scripts

`.ci/run` runs `make test`, then `make signoff` on every configuration in signoff/, then prints
signoff/pending.

| Target | What it does |
|---|---|
| `make gds` | draws the core into build/gds/insband_core.gds |
| `make layout-png` | renders doc/img/layout.png from the GDS |
| `make model` | compiles model/insband.va into build/model/insband.osdi for decks outside sign-off; the model bench compiles its own copy |
| `make logic` | the band logic's Icarus testbench and power-up test |
| `make flow` | the stock OpenROAD flow on insband_ctrl, with OpenSTA at the slow and fast corners |
| `make sim BENCH=sp_hb CORNER=ss_hot` | one bench at one corner |
| `make signoff CONFIG=signoff/insband_core.toml` | DRC, LVS and extraction of the core alone |
| `make probes CORNER=ss_hot` | operating point of Msw and M1 on the schematic (benches/probes.toml) |
| `make msw-blocker` | the off bypass switch under a -10 dBm low-band blocker in the high band, on the schematic core at ss_hot |
| `make blocker-record` | through the model at tt, each band's gain against a blocker's level into doc/blocker.csv and doc/img/blocker.png |
| `make power-corners` | the power bench at every corner into doc/power.csv |
| `make sweep-msw` | the width sweep of the band switch into doc/msw_sweep.csv |
| `make crossings` | every bench at the four crossing corners into doc/crossings.csv |
| `make datasheet` | the datasheet's generated tables and plots from the last signoff runs |

The longer runs (the last six targets) are outside CI, and their results are kept in doc/.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: insband (top), insband_core, idcs, gatecap, tank, buffer, bias, ctrl, ind_q12 |
| layout/ | core.py, the klayout.db script that draws insband_core, reading its MIM sizes from ip/ |
| model/ | insband.va, the Verilog-A model, and the package that fits it and runs the model bench |
| rtl/ | insband_ctrl.sv, the band logic |
| tb/ | the band logic's Icarus testbench, its power-up test and the script that runs both |
| flow/ | the OpenROAD flow's configuration, constraints, flow script and report reader for insband_ctrl |
| benches/ | ngspice testbenches: sp_lb, sp_hb, nf_lb, nf_hb, ip3_lb, ip3_hb, power, mode, the model's block decks, the operating point probes and the blocker check |
| rfmeas/ | measurement package (numpy, scipy, scikit-rf) that turns raw files into figures |
| tests/ | pytest tests of rfmeas, the model fit and the logic and flow scripts, with their inputs in tests/cases/; planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| scripts/ | the sweeps, the blocker record, the datasheet tables and plots, the layout picture |
| doc/ | datasheet, design review, notes on each design failure, recorded sweeps |

Planted faults, each a patch that signoff applies to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| bypass_inverted | the core's switch input wired to band instead of lb_on | s21_tt_lb |
| fit_gm | the model's fit reads the transconductance at the other band's centre | model_lb |
| core_gate_open | the layout script leaves Msw's gate unconnected | LVS of insband_core |
| ctrl_polarity | lb_on = band in the RTL | logic_bench |
