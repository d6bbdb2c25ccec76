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

From `signoff run signoff/insband.toml` and `signoff run signoff/insband_crossings.toml`
on the committed design (2026-12-22). Every figure is from the schematic, with estimated wire
loads and resistances: the core is not drawn yet, so no figure is from an extracted layout, and
the Verilog-A model is not built. The worst value over the four corners (tt, ss_hot, ss_cold,
ff_cold) is given, with the corner where it occurs.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| S21 at 900 MHz, low band, typical | at least 10 dB | 16.3 dB | tt | schematic |
| S21 at 2 GHz, high band, typical | at least 10 dB | 17.5 dB | tt | schematic |
| S21, least over 800 to 1000 MHz | at least 8 dB | 9.2 dB | ss_hot | schematic |
| S21, least over 1800 to 2200 MHz | at least 8 dB | 11.6 dB | ss_hot | schematic |
| S11, greatest over 800 to 1000 MHz | at most -6 dB | -6.78 dB | ff_cold | schematic |
| S11, greatest over 1800 to 2200 MHz | at most -6 dB | -6.06 dB | ss_hot | schematic |
| S21 peak, low band | 800 to 1000 MHz | 849 to 946 MHz | ff_cold, ss_cold | schematic |
| S21 peak, high band | 1800 to 2200 MHz | 1921 to 2047 MHz | ss_hot, ss_cold | schematic |
| Noise figure at 900 MHz | at most 5.0 dB | 4.59 dB | ss_hot | schematic |
| Noise figure at 2 GHz | at most 5.0 dB | 4.74 dB | ss_hot | schematic |
| IIP3 at 900 MHz | at least -12 dBm | -9.1 dBm | ss_cold | schematic |
| IIP3 at 2 GHz | at least -12 dBm | -10.7 dBm | ss_cold | schematic |
| Rollett k, 10 MHz to 10 GHz, low band | above 1 | 254 | ff_cold | schematic |
| Rollett k, 10 MHz to 10 GHz, high band | above 1 | 23 | ff_cold | schematic |
| Power, greater band, typical | at most 30 mW | 28.1 mW | tt | schematic |
| S21 (low, high) and S11 (low, high) under mismatch, 12 samples | as above | 13.8, 14.9, -7.06, -7.87 dB | tt | schematic |
| S11 with fast transistors and low MIM (crossing, both bands) | at most -6 dB | -6.05 dB | ff_cold_caplow | schematic |
| IIP3 with fast transistors and low MIM (crossing) | at least -12 dBm | -10.1 dBm | ff_cold_caplow | schematic |
| Noise figure at typical, 900 MHz and 2 GHz (stretch) | at most 3.5 dB | 2.75 and 3.16 dB | tt | schematic |
| S11 at 900 MHz (stretch) | at most -10 dB | -9.88 dB, missed | ss_hot | schematic |
| S11 at 2 GHz (stretch) | at most -10 dB | -10.08 dB | ss_hot | schematic |
| Model against transistors | within 1 dB | not built | | |
| Band logic bench, reset test and flow | 0 failures, no negative slack | not built | | |

Rows that are not met or not built yet stand in [signoff/pending](signoff/pending), which CI
prints. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Sign-off

The project needs the `signoff` command on the PATH, with ngspice, the SKY130 kit under
`$PDK_ROOT` and Python 3 with venv. Only a last line of `SIGNOFF PASS` is signed off; while rows
stand in signoff/pending a run ends in `SIGNOFF OPEN`.

Two commands do all the set-up on a fresh machine:

    make signoff     # builds the Python environment, then signoff run signoff/insband.toml
    make test        # builds the Python environment, then the tests of rfmeas

`make sim BENCH=sp_hb CORNER=ss_hot` runs one bench at one corner. `make probes CORNER=ss_hot`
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
| benches/ | ngspice testbenches: sp_lb, sp_hb, nf_lb, nf_hb, ip3_lb, ip3_hb, power, and the operating point probes |
| rfmeas/ | measurement package (numpy, scipy, scikit-rf) that turns raw files into figures |
| tests/ | pytest tests of rfmeas, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| scripts/ | the switch width sweep and the datasheet plots |
| doc/ | datasheet, design review, notes on each design failure |
