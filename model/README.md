# insband Verilog-A model

model/insband.va is a small-signal, noise and third-order model of the whole LNA between rfin and rfout, in both bands. It is compiled by OpenVAF and loaded into ngspice through OSDI. Its parameters are fitted at one corner by `python3 -m model`, the command of the `model` bench, from runs of the LNA's blocks at that corner. The same bench then runs the model and compares its band-centre S21 with a run of the whole LNA on transistors, which the fit never reads.

## Equations

The input is a series loop from rfin to an inner node `gate`, with resistance rin, inductance lin and a capacitor cin to vss. The capacitor's voltage vc drives a transconductor, which draws gm·vgm·tanh(vc/vgm) from the drain node d. The drain node carries a parallel tank of rt, lt and ct to vss. The output stage is a Norton source at rfout, with the open-circuit voltage aout·vout·tanh(vd/vout) behind rout. Each tanh has the cubic term of its stage, and its intercept lies at an amplitude of 2·vgm at the capacitor and 2·vout at d.

Every parameter has a low-band value (suffix `_lb`) and a high-band value (`_hb`). The model blends the two with w = (1 + tanh((V(band) - V(vdd)/2)/vblend))/2, so that band = 0 gives the low band and band = vdd the high band. The blend is continuous, because OpenVAF compiles cross, timer, transition, idtmod and absdelay wrongly. The model draws no current from band or vdd.

Noise comes from four white sources: a voltage nin in series with the loop, a current nd at d, the thermal noise 4kT/rt of the tank at the run temperature, and a current nout at rfout.

## Ports

| port | use |
|---|---|
| rfin | RF input, DC open through the loop capacitor |
| rfout | RF output, DC 0 V through rout |
| band | band select, 0 for 800 to 1000 MHz, vdd for 1800 to 2200 MHz |
| vdd | supply, sets the blend's threshold only |
| vss | ground |

## Parameters

| name | unit | meaning | fitted from |
|---|---|---|---|
| rin, lin, cin | ohm, H, F | input loop | input run: r from Re(Zin) at the centre, l and c from Im(Zin) over the band |
| gm | S | drain current per volt of cin | input run: drain current per volt at rfin at the centre, times ω·cin·\|Zloop\| |
| vgm | V | compression voltage of gm | input run: cubic of M1's drain current against its gate voltage v(iref) over a DC sweep of the reference current (10 V where the transfer expands) |
| rt, lt, ct | ohm, H, F | drain tank | tank run: 1/Re(Y) at the centre, l and c from Im(Y) over the band |
| aout, rout | 1, ohm | output stage | buffer runs: rout is Re(Zout) at the centre, aout makes the gain into the pad and 50 ohm exact there |
| vout | V | compression voltage at d | buffer run: half of the two-tone intercept amplitude at d |
| nin | V²/Hz | input series noise | input run: .noise split over five points of the band |
| nd | A²/Hz | drain noise current | as nin |
| nout | A²/Hz | output noise current | buffer run: the buffer's own noise at the centre across rout, the pad and 50 ohm |
| vblend | V | width of the band blend | not fitted, 20 mV |

## Block runs

The decks are in benches/model/. Each places insband_macro through its eight ports, with ind_q12 and the inductor and series-resistor values that `python3 -m model` reads from the top's netlist (xlg, xls, xld, xrw_lg, xrw_s). The macro comes from the sign-off netlist of the corner. While that netlist holds the macro's blocks (the extracted insband_core, and buffer, bias and ctrl), the bench adds the insband_macro subcircuit of ip/insband_macro.sp as macro.spice in the run folder, and once the netlist defines insband_macro itself, it adds nothing.

| deck | circuit | analyses |
|---|---|---|
| input.sp | 50 ohm port and 150 fF pad, Lg with xrw_lg, the macro with xrw_s and Ls, rfout into the pad and 50 ohm; d held at vdd through a current sense | DC sweep of the reference current; AC 750 to 2250 MHz; .noise of the drain current over each band; both bands |
| tank.sp | the macro with Ld, the input terminated as in use, and rfout loaded by its pad and 50 ohm; an AC current into d | AC, both bands |
| buffer.sp | the macro with the input terminated as in use, d driven from an ideal source at vdd, rfout loaded by the pad and 50 ohm | AC gain from d, impedance at rfout, .noise at each band |
| buffer_ip3.sp | as buffer.sp | two tones at d, 20 MHz apart about each centre, 16 and 50 mV |
| lna.sp | the insband top with both ports as in the S-parameter benches | AC at the band edges and centres, both drives, both bands |
| model_sp.sp, model_nf.sp, model_ip3.sp | the model with the same ports | S-parameters, .noise, two tones about each centre |

The source driving d in the buffer runs also holds the core's drain and takes its current, so the gain and noise at rfout are the buffer's alone.

The macro has no gate pin, but at DC the gate needs none: Rg carries no DC current, so M1's gate sits at v(iref), the reference's own gate and drain. The input run therefore sweeps the reference current and fits M1's drain current against v(iref) about its value at 400 uA.

The model's two-tone levels are set 35 and 25 dB below its own estimated intercept, so that a wrongly fitted model can still be measured. The measurements (S-parameters, noise figure with the port at 290 K, and IIP3) are those of rfmeas.

## Figures

| figure | meaning |
|---|---|
| s21_err_lb_db, s21_err_hb_db | \|S21\| of the model less that of the transistors, absolute, at 900 MHz and 2 GHz |
| s21_model_lb_db, s21_model_hb_db | the model's S21 at the centres |
| s21_lna_lb_db, s21_lna_hb_db | the transistors' S21 at the centres |
| nf_model_lb_db, nf_model_hb_db | the model's noise figure at the centres |
| iip3_model_lb_dbm, iip3_model_hb_dbm | the model's IIP3 about the centres |

The bench also prints each fitted parameter and both S21 sweeps at the band edges and centres, as notes.

## Use

`make model` compiles build/model/insband.osdi. A run of the model bench at a corner leaves the parameter set of that corner as a `.model` card, insband.mod, beside its own insband.osdi in the run folder, for example build/blocker/model/spec/model/tt/ after `signoff sim signoff/insband.toml model --corner tt --samples 0 --out build/blocker/model`, as `make blocker-record` runs it. A deck then loads both and places the model as an OSDI device, whose name must begin with N:

```
.control
pre_osdi insband.osdi
.endc
.include insband.mod
ndut rfin rfout band vdd 0 insband_fit
```

The card is only valid at the temperature and supply of its corner. The model has no supply current, no reverse transmission and no harmonics other than the odd ones of its two tanh stages.
