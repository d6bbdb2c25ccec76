# insband Verilog-A model

model/insband.va is a small-signal, noise and third-order model of the whole LNA between rfin and rfout, in both bands and both fine-tune (ft) modes. It is compiled by OpenVAF and loaded into ngspice through OSDI. Its parameters are fitted at one corner from runs of the LNA's blocks at that corner, by two command benches of signoff/insband.toml.

| bench | command | fits | then runs |
|---|---|---|---|
| `model` | `python3 -m model` | the small-signal parameters, from AC runs alone | the model's S-parameters, against a run of the whole LNA on transistors, which the fit never reads |
| `model_full` | `python3 -m model --full` | every parameter, adding M1's DC transfer, the noise runs and the buffer's two tones | the model's S-parameters, noise figure and IIP3 |

The rows model_lb, model_hb, model_lft and model_hft read the `model` bench, so that sign-off and the fault on the fit rerun only its AC runs. No row reads `model_full`. `make model-full` runs it at the four corners for the datasheet, and `make blocker-record` at tt for its record.

## Equations

The input is a series loop from rfin to an inner node `gate`, with resistance rin, inductance lin and a capacitor cin to vss. The capacitor's voltage vc drives a transconductor, which draws gm·vgm·tanh(vc/vgm) from the drain node d. The drain node carries a parallel tank of rt, lt and ct to vss. The output stage is a Norton source at rfout, with the open-circuit voltage aout·vout·tanh(vd/vout) behind rout. Each tanh has the cubic term of its stage, and its intercept lies at an amplitude of 2·vgm at the capacitor and 2·vout at d.

Noise comes from four white sources: a voltage nin in series with the loop, a current nd at d, the thermal noise 4kT/rt of the tank at the run temperature, and a current nout at rfout.

## Modes

Every parameter has one value in each of the four modes, named by its suffix.

| suffix | mode | band | ft | band edges | centre |
|---|---|---|---|---|---|
| `_lb` | low band | 0 | 0 | 800 to 1000 MHz | 900 MHz |
| `_hb` | high band | vdd | 0 | 1800 to 2200 MHz | 2000 MHz |
| `_lft` | low ft mode | 0 | vdd | 729 to 803 MHz | 766 MHz |
| `_hft` | high ft mode | vdd | vdd | 1427 to 1518 MHz | 1472 MHz |

The model blends them with w = (1 + tanh((V(band) - V(vdd)/2)/vblend))/2 and u = (1 + tanh((V(ft) - V(vdd)/2)/vblend))/2. A parameter p takes the value (1 - u)·(p_lb + w·(p_hb - p_lb)) + u·(p_lft + w·(p_hft - p_lft)), so each corner of the two pins gives its own mode. The blend is continuous, because OpenVAF compiles cross, timer, transition, idtmod and absdelay wrongly. The model draws no current from band, ft or vdd.

## Ports

| port | use |
|---|---|
| rfin | RF input, DC open through the loop capacitor |
| rfout | RF output, DC 0 V through rout |
| band | band select, 0 for 800 to 1000 MHz, vdd for 1800 to 2200 MHz |
| ft | fine-tune, vdd moves each band to its lower neighbour (table above) |
| vdd | supply, sets the blends' threshold only |
| vss | ground |

## Parameters

Each name below stands for its four values, one a mode.

| name | unit | meaning | fitted from |
|---|---|---|---|
| rin, lin, cin | ohm, H, F | input loop | input run: r from Re(Zin) at the centre, l and c from Im(Zin) over the band |
| gm | S | drain current per volt of cin | input run: drain current per volt at rfin at the centre, times ω·cin·\|Zloop\| |
| vgm | V | compression voltage of gm | DC run: cubic of M1's drain current against its gate voltage v(iref) over a DC sweep of the reference current in 40 uA steps, carried onto even gate offsets by a cubic spline (10 V where the transfer expands), the same in every mode |
| rt, lt, ct | ohm, H, F | drain tank | tank run: 1/Re(Y) at the centre, l and c from Im(Y) over the band |
| aout, rout | 1, ohm | output stage | buffer runs: rout is Re(Zout) at the centre, aout makes the gain into the pad and 50 ohm exact there |
| vout | V | compression voltage at d | buffer run: half of the two-tone intercept amplitude at d |
| nin | V²/Hz | input series noise | input noise run: .noise split over five points of the band |
| nd | A²/Hz | drain noise current | as nin |
| nout | A²/Hz | output noise current | buffer run: the buffer's own noise at the centre across rout, the pad and 50 ohm |
| vblend | V | width of both blends | not fitted, 20 mV, one value |

The `model` bench gives vgm and vout 10 V, where neither tanh compresses, and nin, nd and nout zero. A small-signal S21 sees none of them. Its card, insband.mod, says so in its first lines, and is no model of distortion or noise.

## Block runs

The decks are in benches/model/. Each places insband_macro through its nine ports, with ind_q12 and the inductor and series-resistor values that `python3 -m model` reads from the top's netlist (xlg, xls, xld, xrw_lg, xrw_s). The decks set the mode through the parameters bandv and ftv, which drive band and ft through 1 kohm each. The macro comes from the sign-off netlist of the corner. While that netlist holds the macro's blocks (the extracted insband_core, and buffer, bias and ctrl), the bench adds the insband_macro subcircuit of ip/insband_macro.sp as macro.spice in the run folder, and once the netlist defines insband_macro itself, it adds nothing.

| deck | circuit | analyses | bench |
|---|---|---|---|
| input.sp | 50 ohm port and 150 fF pad, Lg with xrw_lg, the macro with xrw_s and Ls, rfout into the pad and 50 ohm; d held at vdd through a current sense | AC 750 to 2250 MHz in the low and high bands | both |
| input_dc.sp | as input.sp | DC sweep of the reference current | model_full |
| input_noise.sp | as input.sp | .noise of the drain current over each mode's band | model_full |
| tank.sp | the macro with Ld, the input terminated as in use, and rfout loaded by its pad and 50 ohm; an AC current into d | AC in each mode | both |
| buffer.sp | the macro with the input terminated as in use, d driven from an ideal source at vdd, rfout loaded by the pad and 50 ohm | AC gain from d and impedance at rfout, 750 to 2250 MHz | both |
| buffer_noise.sp | as buffer.sp | .noise about each mode's centre | model_full |
| buffer_ip3.sp | as buffer.sp | two tones at d, 40 MHz apart about 900, 2000, 760 and 1480 MHz, 16 and 50 mV | model_full |
| lna.sp | the insband top with both ports as in the S-parameter benches | AC at each mode's band edges and centre, both drives | model |
| model_sp.sp | the model with the same ports | S-parameters | both |
| model_nf.sp, model_ip3.sp | the model with the same ports | .noise, two tones 20 MHz apart about 900, 2000, 770 and 1480 MHz (one ngspice a mode, two at a time) | model_full |

Each deck is one ngspice, and a bench runs its block decks two at a time.

Runs are shared where the circuit's state is the same. Both ft modes have the low band's input network (Msw on, Cs bypassed), and the input runs hold d, so the low band's input runs serve them. Its AC sweep has 2 MHz steps to hold all three centres. The buffer runs hold d as well, and band and ft only reach the core, so one state serves all four modes. The tank runs are made in each mode's own state, the ft modes over their own bands in 1 MHz steps. The whole-LNA sweep is made in each mode's own state too.

The source driving d in the buffer runs also holds the core's drain and takes its current, so the gain and noise at rfout are the buffer's alone.

The buffer's two tones lie 40 MHz apart about centres on a 20 MHz grid, so that a 50 ns window holds whole cycles of the tones, their products and the empty bins beside them. Each run is then 70 ns long, 20 ns of settling and the window, rather than 125 ns. On the schematic at tt the intercept at d came out 0.04 to 0.05 dB above that of tones 20 MHz apart in 100 ns windows, at 900, about 770 and 1480 MHz. The four modes' two-tone runs are one ngspice each, two at a time.

The macro has no gate pin, but at DC the gate needs none: Rg carries no DC current, so M1's gate sits at v(iref), the reference's own gate and drain. The DC run therefore sweeps the reference current and fits M1's drain current against v(iref) about its value at 400 uA.

The model's two-tone levels are set 35 and 25 dB below its own estimated intercept, so that a wrongly fitted model can still be measured. The measurements (S-parameters, noise figure with the port at 290 K, and IIP3) are those of rfmeas.

## Figures

Each figure is printed for every mode, with its suffix (lb, hb, lft or hft) in place of X.

| figure | meaning | bench |
|---|---|---|
| s21_err_X_db | \|S21\| of the model less that of the transistors, absolute, at the mode's centre | model |
| s21_model_X_db | the model's S21 at the centre | model |
| s21_lna_X_db | the transistors' S21 at the centre | model |
| nf_model_X_db | the model's noise figure at the centre | model_full |
| iip3_model_X_dbm | the model's IIP3 about 900, 2000, 770 or 1480 MHz | model_full |

The rows model_lb and model_hb (locked) and model_lft and model_hft (the project's own) hold s21_err_X_db to 1 dB. Both benches print each parameter as a note, and the model bench the S21 of both at each mode's points. The high ft mode's points are 1427, 1472 and 1517 MHz, because 1472 MHz is not midway between its band edges. The model is swept in 1 MHz steps in the ft modes, and the transistors' points are picked from that sweep.

## Use

`make model` compiles build/model/insband.osdi. A run of the model_full bench at a corner leaves the parameter set of that corner as a `.model` card, insband.mod, beside its own insband.osdi in the run folder, for example build/blocker/model/spec/model_full/tt/ after `signoff sim signoff/insband.toml model_full --corner tt --samples 0 --out build/blocker/model`, as `make blocker-record` runs it. The model bench leaves a card too, but with the placeholders above. A deck then loads both and places the model as an OSDI device, whose name must begin with N:

```
.control
pre_osdi insband.osdi
.endc
.include insband.mod
ndut rfin rfout band ft vdd 0 insband_fit
```

The card is only valid at the temperature and supply of its corner. The model has no supply current, no reverse transmission and no harmonics other than the odd ones of its two tanh stages. Between the pins' two levels it blends the modes' values and is no model of the amplifier.
