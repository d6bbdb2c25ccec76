# insband

insband is a dual-band low-noise amplifier hard macro in SKY130 for the cellular receiver of an
automotive telematics gateway. One inductively degenerated common-source (IDCS) core covers
800 to 1000 MHz and 1800 to 2200 MHz. The band pin bypasses a series MIM gate capacitor and
switches a MIM bank into the drain tank. The input resonance then sits at 1183 MHz (60.2 ohm) in
the low band and at 1901 MHz (30.9 ohm) in the high band, 1.61 times apart (extracted macro at
tt, the datasheet's resonance table). The low band is matched on the upper skirt of its resonance,
with the bypass switch's 21 to 34 ohm in its real part. The macro runs from one 1.62 to 1.98 V
supply over -40 to 125 C, takes a 400 uA reference current, and drives the mixer's 50 ohm input.

A fine-tune pin ft moves each band down to its lower LTE neighbour, 729 to 803 MHz and 1427 to
1518 MHz. Each ft mode switches a bank of its own into the drain tank and takes the low band's
input, with Msw on.

```
                     insband_macro (drawn, 0.124 mm2)
 50 ohm source,     +-------------------------------------------------------------------+
 150 fF pad         |                                                                   |  150 fF pad,
 rfin --Lg--rw-- lg-+-[gatecap]--G--[idcs: M1 + Cex, M2 cascode]--D--[buffer]----------+- rfout  50 ohm
                    |  A Cs||Msw B Cdc         |                   |                    |
                    |  Ra, Rb to vss           s                   d                    |
                    |                          |   [tank] Cfix/Rfix, Cbank/Rbank/Mbk,   |
                    |                          |     low ft bank Clft/Mlft,             |
                    |                          |     high ft bank Chft/Mhft             |
                    |  iref --[bias]-- G (Rg), vbn (buffer sink)                        |
                    |  band, ft --[ctrl]-- msw_on (Msw), bk_on (Mbk),                   |
                    |                      lft_on (Mlft), hft_on (Mhft)                 |
                    +--------------------------+-------------------+--------------------+
                                               s                   d
                                     rw--Ls to vss            Ld to vdd

 msw_on = !band | ft    bk_on = !band    lft_on = !band & ft    hft_on = band & ft
```

## Modes

| band | ft | Band edges | Centre | LTE downlink bands | Msw | Mbk and Cbank | ft banks |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 800 to 1000 MHz | 900 MHz | 5, 8, 18, 19, 20 (upper part), 26 | on | on | off |
| 0 | 1 | 729 to 803 MHz | 766 MHz | 12, 13, 14, 17, 28 | on | on | low ft bank on |
| 1 | 0 | 1800 to 2200 MHz | 2000 MHz | 1, 2, 3, 4, 25, 39, 66 | off | off | off |
| 1 | 1 | 1427 to 1518 MHz | 1472 MHz | 11, 21, 32, 74, 75, 76 | on | off | high ft bank on |

The low ft mode differs from the low band only in its tank. The high ft mode takes the low band's
input with the high band's tank and the high ft bank, since no switch is added at lg, b or g: one
there would cost the 2 GHz mode its noise figure and match.

## Results

From `signoff run` of signoff/insband.toml, signoff/insband_crossings.toml,
signoff/insband_macro.toml and signoff/insband_core.toml in .ci/run on a clean clone of commit 969313f (2026-12-24).
The Source column says where each figure comes from:

- **extracted macro**: simulated on the whole macro (core, buffer, bias and the band logic's
  routed cells, with the straps between them) as Magic extracts it from the GDS of
  layout/macro.py, with capacitance only. The three inductors and the series-resistance
  estimates xrw_lg and xrw_s stay outside it.
- **model**: the Verilog-A model fitted at the same corner to runs of the extracted macro.
- **RTL, flow**: the band logic's RTL in Icarus, or its netlist routed by the stock OpenROAD flow.
- **layout**: the drawn macro or core itself.

The worst value over the four corners (tt, ss_hot, ss_cold, ff_cold) is given, with the corner
where it occurs.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| S21 at 900 MHz, low band, typical | at least 10 dB | 15.7 dB | tt | extracted macro |
| S21 at 2 GHz, high band, typical | at least 10 dB | 15.9 dB | tt | extracted macro |
| S21, least over 800 to 1000 MHz | at least 8 dB | 9.20 dB | ss_hot | extracted macro |
| S21, least over 1800 to 2200 MHz | at least 8 dB | 9.56 dB | ss_hot | extracted macro |
| S11, greatest over 800 to 1000 MHz | at most -6 dB | -6.78 dB | ff_cold | extracted macro |
| S11, greatest over 1800 to 2200 MHz | at most -6 dB | -6.63 dB | ss_hot | extracted macro |
| S21 peak, low band | 800 to 1000 MHz | 874 to 963 MHz | ss_hot, ss_cold | extracted macro |
| S21 peak, high band | 1800 to 2200 MHz | 1874 to 1952 MHz | ss_hot, ff_cold | extracted macro |
| Noise figure at 900 MHz | at most 5.0 dB | 4.63 dB | ss_hot | extracted macro |
| Noise figure at 2 GHz | at most 5.0 dB | 4.71 dB | ss_hot | extracted macro |
| IIP3 at 900 MHz | at least -12 dBm | -8.3 dBm | ss_cold | extracted macro |
| IIP3 at 2 GHz | at least -12 dBm | -10.9 dBm | ss_cold | extracted macro |
| Rollett k, 10 MHz to 10 GHz, low band | above 1 | 156 | ff_cold | extracted macro |
| Rollett k, 10 MHz to 10 GHz, high band | above 1 | 22.4 | ff_cold | extracted macro |
| Power, greater band, typical | at most 30 mW | 29.35 mW | tt | extracted macro |
| S21, least over 729 to 803 MHz, low ft mode (project row) | at least 8 dB | 9.84 dB | ss_hot | extracted macro |
| S21, least over 1427 to 1518 MHz, high ft mode (project row) | at least 8 dB | 11.8 dB | ss_hot | extracted macro |
| S11, greatest over 729 to 803 MHz, low ft mode (project row) | at most -6 dB | -5.77 dB, **missed** | ss_cold | extracted macro |
| S11, greatest over 1427 to 1518 MHz, high ft mode (project row) | at most -6 dB | -8.69 dB | tt | extracted macro |
| S21 peak, low ft mode (project row) | 689.4 to 842.6 MHz | 716 to 795 MHz | ss_hot, ss_cold | extracted macro |
| S21 peak, high ft mode (project row) | 1324.8 to 1619.2 MHz | 1401 to 1503 MHz | ss_hot, ss_cold | extracted macro |
| Noise figure at 766 MHz, low ft mode (project row) | at most 5.0 dB | 4.59 dB | ss_hot | extracted macro |
| Noise figure at 1472 MHz, high ft mode (project row) | at most 5.0 dB | 5.77 dB, **missed** | ss_hot | extracted macro |
| IIP3, tones at 760 and 780 MHz, low ft mode (project row) | at least -12 dBm | -9.8 dBm | ss_cold | extracted macro |
| IIP3, tones at 1470 and 1490 MHz, high ft mode (project row) | at least -12 dBm | -9.8 dBm | ss_cold | extracted macro |
| Rollett k, 10 MHz to 10 GHz, low ft mode (project row) | above 1 | 183 | ff_cold | extracted macro |
| Rollett k, 10 MHz to 10 GHz, high ft mode (project row) | above 1 | 41.0 | ff_cold | extracted macro |
| Power, greater ft mode, typical (project row) | at most 30 mW | 29.36 mW | tt | extracted macro |
| S21 (low, high) and S11 (low, high) under mismatch, 12 samples | as above | 12.8, 12.5, -7.44, -8.53 dB | tt | extracted macro |
| S21 (low, high) and S11 (low, high) under mismatch, 30 samples (project rows) | as above | 8.88, 9.23, -7.62, -6.54 dB | ss_hot | extracted macro |
| S21, least, at the crossings (low band) | at least 8 dB | 8.69 dB | ff_hot_caphigh | extracted macro |
| S11, greatest, at the crossings (both bands) | at most -6 dB | -6.05 dB | ff_cold_caplow | extracted macro |
| IIP3 at the crossings | at least -12 dBm | -9.8 dBm | ss_hot_caplow | extracted macro |
| Noise figure at the crossings | at most 5.0 dB | 4.61 dB | ss_hot_caplow | extracted macro |
| S21 (low ft, high ft), least, at the crossings (project rows) | at least 8 dB | 9.39, 11.6 dB | ff_hot_caphigh, ff_hot_caplow | extracted macro |
| S11 (low ft, high ft), greatest, at the crossings (project rows) | at most -6 dB | -5.24 (**missed**), -8.42 dB | ff_cold_caplow | extracted macro |
| S21 peak (low ft, high ft) at the crossings (project rows) | within 10 % of the centre | 715 to 795, 1421 to 1510 MHz | ff_hot_caphigh, ff_cold_caplow | extracted macro |
| S21 (low, high) and S11 (low, high) under mismatch at the hot crossings, 30 samples each (project rows) | as above | 8.48, 10.5, -7.32, -6.66 dB | ff_hot_caphigh, ff_hot_caplow | extracted macro |
| Model against transistors, S21 at 900 MHz and 2 GHz | within 1 dB | 0.009 and 0.015 dB | ss_hot | model against extracted macro |
| Band logic testbench, failed checks | 0 | 0 of 240 | | RTL |
| Band logic power-up test, unknown outputs | 0 | 0 of 2020 samples | | RTL |
| Band logic routing violations | 0 | 0 | | flow |
| Band logic setup slack, slow and fast, 5% derate | at least 0 | 16.4 and 18.7 ns | | flow |
| Band logic hold slack, slow and fast, 5% derate | at least 0 | 1.33 and 0.50 ns | | flow |
| S21 change from 200 ns after a band toggle to settled (project row) | at most 1 dB | 0.044 (low), 0.41 (high) dB | ss_cold, ss_hot | extracted macro |
| Supply settling after a band toggle (project row) | at most 200 ns | 0 (low), 126 (high) ns | every corner, ss_cold | extracted macro |
| S21 change from 200 ns after a toggle into an ft mode to settled (project rows) | at most 1 dB | 0.009 (low ft), 0.006 (high ft) dB | ff_cold, ff_cold | extracted macro |
| Supply settling after a toggle into an ft mode (project rows) | at most 200 ns | 29 (low ft), 18 (high ft) ns | ss_cold | extracted macro |
| Noise figure at typical, 900 MHz and 2 GHz (stretch) | at most 3.5 dB | 2.76 and 3.05 dB | tt | extracted macro |
| S11 at 900 MHz and 2 GHz (stretch) | at most -10 dB | -10.09 and -10.43 dB | ss_cold, ss_hot | extracted macro |
| Power under mismatch, mean + 3 sigma of 30 samples (project stretch row) | at most 30 mW | 31.1 mW, **missed** | tt | extracted macro |
| Macro area (signoff/insband_macro.toml, project row) | at most 0.15 mm2 | 0.124 mm2 | | layout |
| Core area (signoff/insband_core.toml) | at most 0.12 mm2 | 0.065 mm2 | | layout |

Every figure is taken with an ideal vdd. With a stiff vdd the amplifier has no feedback loop and
no self-biased block: the bias is a current mirror fed from the reference current, so Rollett k
covers stability and the bias needs no start-up circuit. M2's gate, Ld, Rdeq and the buffer's
drain return through vdd, and the macro carries only 0.8 pF of decoupling, so vdd must be held
stiff by decoupling beside the macro. Behind package inductance with no decoupling beside the
macro, the gain falls below the specification and the 2 GHz mode can oscillate.

It powers up in 7 to 9 us from the supply ramp in the low band (mode bench of
signoff/insband.toml, extracted macro), because the gate feed charges the DC block. In the high
band Msw is off, so Cdc charges through Rg and Rb in series, and power-up takes longer than 9 us.
The drawn macro is clean in Magic's full rules and the kit's KLayout deck, matches its schematic
in LVS and has a LEF abstract that signoff checks against the GDS
(signoff/insband_macro.toml). Its extracted netlist holds 1006 transistors, 917 of them nfet_01v8
(every finger of the core's and the band logic's nfets) and 89 the band logic's pfet_01v8_hvt. The two-tone transients of ip3_hb at ss_cold,
its two levels as two ngspice of one thread each, took 339 s of wall time on it in the last CI
run, beside the other configurations' runs on 8 cores.

M1 and the buffer sink mirror one reference, xmref, eight of M1's 5 um fingers fed with 400 uA, so
the reference's mismatch sets the spread of every sample's gain. With four times the gate area of
the first design's reference, the sigma of supply power at tt is 0.61 to 0.83 mW (three draws of 30 samples, as devices were
added to the netlist), and every one of 30
samples holds S21 and S11 in both bands at ss_hot and at the two hot crossings. The datasheet's
section on mismatch gives the spread at each corner.

The stress rows (the project's own) hold the largest |VDS|, |VGS| or |VGD| of any MOS of the
extracted macro at most 2.1 V, the specification's largest supply plus 0.12 V, with one tone of
-10 dBm at each mode's centre, at every corner and, for the low band and the low ft mode, at
ff_cold_caplow. They are not in the table above. Each off bank switch's drain node sits at
0.485 vdd on a divider from bkb, and the tank's swing rides about that level. The last signoff run
gave (extracted macro):

| Row | Tone | tt | ss_hot | ss_cold | ff_cold | ff_cold_caplow | Device at ff_cold or ff_cold_caplow |
|---|---|---|---|---|---|---|---|
| stress_lb | 900 MHz | 1.846 V | 1.672 V | 1.705 V | 2.029 V | 2.073 V | Mlft, off, drain to source |
| stress_hb | 2000 MHz | 1.808 V | 1.630 V | 1.866 V | 2.000 V | not a row | Mlft, off, drain to source |
| stress_lft | 766 MHz | 1.852 V | 1.674 V | 1.791 V | 2.026 V | 2.089 V | Msw, gate to source; Mhft, off, drain to source |
| stress_hft | 1472 MHz | 1.841 V | 1.670 V | 1.836 V | 2.036 V | not a row | Mlft, off, drain to source |

The swing at a bank node is wider than the room between vss and 2.1 V at the cold corners, so at
its low point an off switch's drain junction is forward biased by up to 0.108 V (ss_cold, high
band): that aim is missed and listed in signoff/pending. The specification's 1.98 V supply is
30 mV above the 0 to 1.95 V range that the kit gives for the 1.8 V nfet's model. The datasheet's
section on operating limits gives the crossings and the largest input in each mode.

Every row of the specification is built and met with ft low. Three of the project's own rows and one
aim are missed, and each is listed in [signoff/pending](signoff/pending), which CI prints: the
stretch row for power under mismatch, which gates nothing, the low ft mode's S11 near 729 MHz at the
low-MIM and cold corners, the high ft mode's noise figure at ss_hot, and the off bank switches'
drain junction at the swing's low point. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst) and gives the reasons.

## Pins of insband_macro

The macro is 545 um by 227.6 um. Coordinates are in the GDS's own frame, whose lower left corner
is (-1, -79); the LEF gives ORIGIN 1.000 79.000 for the same frame. Every pin is labelled on its
metal in the top cell and reaches the macro's edge. band and ft are the band logic's own pins, which
lie on the lower edge.

| Pin | Side | Layer | Box (um) | Connects to |
|---|---|---|---|---|
| lg | left | met3 | -1.0, 84.0 to 0.5, 88.0 | the gate inductor Lg from rfin (50 ohm source, 150 fF pad), through about 1.7 ohm of drawn series resistance |
| s | bottom | met4, met5 over it | 164.8, -79.0 to 178.8, -11.0 | the source inductor Ls to vss, about 0.5 ohm of drawn series resistance |
| d | top | met4 | 267.0, 135.9 to 273.0, 148.6 | the drain inductor Ld to vdd |
| rfout | right | met4 | 535.5, 71.6 to 544.0, 75.6 | the mixer's 50 ohm input through a 150 fF pad; AC coupled, 10 kohm to vss inside |
| band | bottom | met3 | 363.59, -79.0 to 363.89, -78.2 | band select, 0 for 800 to 1000 MHz, vdd for 1800 to 2200 MHz |
| ft | bottom | met3 | 364.95, -79.0 to 365.25, -78.2 | fine tune, vdd moves the band to 729 to 803 MHz (band 0) or 1427 to 1518 MHz (band 1), 0 leaves it as band selects |
| iref | bottom | met4 | 216.0, -79.0 to 218.0, -58.3 | 400 uA reference current into the pin |
| vdd | top | met4 | 406.22, 140.0 to 412.22, 148.6 | 1.62 to 1.98 V, decoupled beside the macro |
| vss | bottom | met5 | 219.3, -79.0 to 410.0, -71.0 | ground and substrate |

rtl/insband_macro.v is a port-only Verilog stub of the macro for the chip's netlist. `make lef`
writes the LEF abstract into build/lef/, and `make touchstone` writes an .s2p file of each band (ft low) at
each corner from the last signoff run's sp benches into build/touchstone/.

## Blocks and ports

One block a file, under ip/. The three inductors are the lumped model ind_q12 and sit outside the
drawn macro.

| Cell | Ports | Holds |
|---|---|---|
| insband | rfin rfout band ft iref vdd vss | top: insband_macro, Lg, Ls, Ld and the drawn series resistances xrw_lg and xrw_s |
| insband_macro | lg s d rfout band ft iref vdd vss | insband_core, buffer, bias and ctrl, with the core's bkb tied to vdd; drawn by layout/macro.py |
| insband_core | lg s d g msw_on bk_on lft_on hft_on bkb vdd vss | idcs, gatecap and tank; drawn by layout/core.py |
| idcs | g s d vdd vss | M1 nfet_01v8 with Cex cap_mim_m3_1 from g to s, cascode M2 |
| gatecap | lg g msw_on vss | Cs, the bypass switch Msw with its poly gate feed, Ra and Rb res_high_po, the DC block Cdc |
| tank | d vdd bkb bk_on lft_on hft_on vss | Cfix with Rfix, the bank Cbank with Rbank and its switch Mbk, the low ft bank Clft with its switch Mlft, the high ft bank Chft with its switch Mhft, a divider from bkb to vss at each switch's bank node, the decoupling MIM xcbkb on bkb, the de-Q resistor Rdeq |
| buffer | d rfout vbn vdd vss | source follower Msf, sink Mn, output MIM Cout; drawn by layout/buffer.py |
| bias | iref g vbn vdd vss | mirror reference xmref with xrref and its dummies, res_high_po gate feed Rg, MIM decoupling, sink filter; drawn by layout/bias.py |
| ctrl | band ft msw_on bk_on lft_on hft_on vdd vss | the cells of insband_ctrl's routed netlist in the same order: port buffers, the decode and a buffer for each switch gate; placed in the macro as the flow's routed GDS |
| insband_ctrl (rtl/insband_ctrl.sv) | band ft msw_on bk_on lft_on hft_on | msw_on = !band \| ft, bk_on = !band, lft_on = !band & ft, hft_on = band & ft; the flow's netlist holds the cells that ctrl holds |
| ind_q12 | a b | inductor with series and parallel loss, Q of 12 at 900 MHz and 2 GHz |
| insband (model/insband.va) | rfin rfout band vdd vss | Verilog-A model of the whole amplifier, both bands |

## Sign-off

The project needs the `signoff` command on the PATH, with ngspice, OpenVAF, Magic, netgen,
KLayout, Icarus Verilog, Yosys, OpenROAD with OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME`,
the SKY130 kit under `$PDK_ROOT` and Python 3 with venv. Only a last line of `SIGNOFF PASS` is
signed off. While a row of the specification stands in signoff/pending, a run ends in `SIGNOFF
OPEN`.

Two commands do all the set-up on a fresh machine:

    make signoff     # builds the Python environment, the band logic's flow, the GDS of every block and the macro, its LEF and the model, then signoff run signoff/insband.toml
    make test        # builds the Python environment, then the tests of rfmeas, the two-tone command, the model fit, the blocker record, the datasheet tables, the mismatch records, the Touchstone writer, the Verilog stub and the logic and flow scripts

`.ci/run` runs `make test`, builds what `make signoff` builds, then runs `signoff run` on every
configuration in signoff/ at once, so that their benches share the cores, prints each one's log
whole and then signoff/pending.

| Target | What it does |
|---|---|
| `make gds` | draws the core, buffer, bias and macro into build/gds/, with the band logic's routed GDS from the flow |
| `make lef` | the macro's LEF abstract, written by Magic from its GDS, into build/lef/ |
| `make layout-png` | renders doc/img/layout.png, the macro beside the core, from the GDS |
| `make touchstone` | .s2p files of both bands at every corner from the last signoff run, into build/touchstone/ |
| `make model` | compiles model/insband.va into build/model/insband.osdi for decks outside sign-off; the model benches compile their own copy |
| `make logic` | the band logic's Icarus testbench and power-up test |
| `make flow` | the stock OpenROAD flow on insband_ctrl, with OpenSTA at the slow and fast corners |
| `make sim BENCH=sp_hb CORNER=ss_hot` | one bench at one corner, into build/sim/ |
| `make signoff CONFIG=signoff/insband_macro.toml` | DRC, LVS, LEF and extraction of the macro, its area and its S21 peaks |
| `make signoff CONFIG=signoff/insband_core.toml` | DRC, LVS and extraction of the core alone |
| `make probes CORNER=ss_hot` | operating point of Msw and M1 on the schematic (benches/probes.toml) |
| `make msw-blocker` | the off bypass switch under a -10 dBm low-band blocker in the high band, on the schematic core at ss_hot |
| `make model-full` | the model_full bench (the whole model fit, the model's noise figure and IIP3) at the four corners into build/model_full/, for the datasheet's model table |
| `make blocker-record` | through the model fitted at tt by the model_full bench, each band's gain against a blocker's level into doc/blocker.csv and doc/img/blocker.png |
| `make power-corners` | the power bench at every corner into doc/power.csv |
| `make sweep-msw` | the width sweep of the band switch into doc/msw_sweep.csv |
| `make crossings` | every bench at the four crossing corners on the extracted macro into doc/crossings.csv |
| `make yield` | noise figure at ss_hot and IIP3 at ss_cold under 30 mismatch samples into doc/yield.csv (benches/yield.toml) |
| `make mismatch` | S21, S11 and power under 30 mismatch samples at tt, ss_hot and ff_hot_caphigh into doc/mismatch_table.rst and doc/img/mismatch.png |
| `make datasheet` | the datasheet's generated tables and plots from the last signoff runs and the last make model-full |

The longer runs (the last nine targets) are outside CI, and their results are kept in doc/. CORES=N
gives them N cores (3 by default).

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: insband (top), insband_macro, insband_core, idcs, gatecap, tank, buffer, bias, ctrl, ind_q12 |
| layout/ | klayout.db scripts: core.py (insband_core and the shared device helpers), buffer.py, bias.py and macro.py, which places the blocks and the flow's GDS and draws the straps and pins; lef.tcl, Magic's LEF writer |
| model/ | insband.va, the Verilog-A model, and the package that fits it and runs the model and model_full benches |
| rtl/ | insband_ctrl.sv, the band logic; insband_macro.v, the macro's port stub |
| tb/ | the band logic's Icarus testbench, its power-up test and the script that runs both |
| flow/ | the OpenROAD flow's configuration, constraints, flow script and report reader for insband_ctrl |
| benches/ | ngspice testbenches: sp_lb, sp_hb (with sp_lb_band and sp_hb_band, the band alone for the mismatch rows), nf_lb, nf_hb, ip3_lb, ip3_hb, power, the ft modes' sp_lft, sp_hft, nf_lft, nf_hft, ip3_lft, ip3_hft and power_ft, mode, the stress deck, the model's block decks, the operating point probes and the blocker check |
| rfmeas/ | measurement package (numpy, scipy, scikit-rf) that turns raw files into figures |
| ip3/ | the two-tone benches' command, which runs the two levels of a deck as two ngspice side by side and measures them with rfmeas |
| stress/ | the stress benches' command: lists every MOS of the extracted macro, runs benches/stress.sp in one mode and prints the largest terminal voltages through rfmeas |
| tests/ | pytest tests of rfmeas, the two-tone command, the stress bench's device list, the model fit, the datasheet tables, the mismatch records, the Touchstone writer, the Verilog stub and the logic and flow scripts, with their inputs in tests/cases/; planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| scripts/ | the sweeps, the mismatch records, the blocker record, the datasheet tables and plots, the layout picture |
| doc/ | datasheet, design review, notes on each design failure, recorded sweeps |

Planted faults, each a patch that signoff applies to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| bypass_inverted | layout/macro.py straps the core's switch bus to ctrl's band pin instead of its decoded output | s21_tt_lb |
| fit_gm | the model's fit reads the transconductance at the other band's centre | model_lb |
| core_gate_open | the layout script leaves Msw's gate unconnected | LVS of insband_core |
| ctrl_polarity | bk_on = band in the RTL, so the bank switch closes in the high band | logic_bench |
| hft_band_term | hft_on = ft in the RTL, without the band term, so the high ft bank also switches in the low band | logic_bench |
