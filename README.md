# mast-drive

mast sizes CMOS class-AB output stages on the IHP SG13G2 1.2 V devices and lays them out with the kit's SG13_dev PCells. The method follows "Design guidelines of CMOS class-AB output stages: a tutorial" (Aloisi, Di Cataldo, Giustolisi, Palumbo) and is proved on one line driver, the low-voltage adaptive-load stage of its section 4.2 (Fig. 8) with a beta-multiplier bias generator beside it.

The line driver `line_driver` holds two cells side by side. `ab_stage` is built from device tables with the line driver's own arguments (alpha 0.5, n 15, gamma 3, output pair and drivers at 0.35 um), which the sizing study in `doc/sizing.rst` chose so that the follower settles at 50 pF without a load resistor. MN4's W/L is 0.07 times MND's, on a 1 um length, and VBN is raised by 0.11 V, so that node B lets go at full drive while its offset against the VBN replica stays small. Series RCs of 10 kohm and 4 pF from node B to vss and from node A to vdd keep the released states from ringing. `bias_gen` is a K = 4 beta multiplier on `rppd` and `rsil` in series, with cascodes under its NMOS mirror, a start-up branch, a 4-bit trim DAC and the replicas that make VBN and VBP, which holds I_Q within its window over the whole operating range at trim code 8 for nominal devices (`doc/bias.rst`). Under mismatch, samples leave the window at the range's ends (`signoff/pending`). The quiescent and start-up rows are met on the extracted line driver. The `loop`, `thd` and `swing` benches give the phase margin at 50 pF, THD at 400 mVpp and the swing at -40 dB of THD on the extracted line driver (`doc/benches.rst`). The `drive` bench shows the output swing into 500 ohm and the ring of the released state, and `stage_drive` does the same for `ab_stage` with ideal bias. The `gmout` and `qf` benches measure the Quality Factors against the sizing's predictions (`doc/quality.rst`). The trim register `trim_register` is written in Verilog and checked by its Icarus testbench (`doc/bias.rst`), and the `trim` bench loads every code through an XSPICE model of it and measures the steps of I_Q. The `mc` bench holds I_Q under mismatch, and `make mc` draws 400 samples a corner outside CI (`doc/mc.rst`). `make crossings` runs the benches at ten crossings of the operating range outside the locked corners (`doc/crossings.rst`). `signoff/pending` lists every open item.

## Use on a fresh machine

The machine needs the chip tools of the project's machine image (ngspice, KLayout, Magic, Netgen and `signoff`) and `PDK_ROOT` naming the folder that holds `ihp-sg13g2`. Tcl, tcllib, make and patch come from Debian (`apt-get install tcl tcllib make patch`), and so does Icarus Verilog where the image has none (`apt-get install iverilog`).

| command | does |
|---|---|
| `make` | device tables, sizing and layout of `ab_stage`, `bias_gen` and `line_driver`; the sizing and the layouts are made again whenever `build/size` was sized with other arguments than the Makefile's `SIZE_ARGS` and `BIAS_ARGS`, by hand or by `make SIZE_ARGS='...'` |
| `make test` | every test, then `make` |
| `make rtl-test` | the trim register's testbench under Icarus Verilog, which `make test` runs too |
| `make study` | the sizing study of `doc/sizing.rst` (outside CI, needs gnuplot: `apt-get install gnuplot-nox`) |
| `make bias-study` | the bias study of `doc/bias.rst` (outside CI, needs gnuplot) |
| `make mc` | 400 mismatch samples of the `mc` bench at each corner on the extracted line driver, and the report `doc/mc.rst` (outside CI, needs gnuplot; `SEED=` picks another draw) |
| `make crossings` | the `quiescent`, `startup`, `drive`, `loop`, `thd` and `swing` benches on the extracted line driver at ten crossings of the operating range, 40 mismatch samples at the worst of them, and the report `doc/crossings.rst` (outside CI, about half an hour with `JOBS=5`) |

CI runs `.ci/run`, which installs the Debian packages, runs `make test`, then `signoff run signoff/line_driver.toml` and prints `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off command of the machine image. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`.

The specification's limits are locked outside the repository. The copy in `signoff/` is refreshed from the project's shared folder with

    rsync -rl --exclude pending ../shared/lock/ .

and `signoff run` compares it with the locked files.

## Commands

| command | writes |
|---|---|
| `mast char -dev sg13_lv_nmos -L 1u` | `build/char/sg13_lv_nmos_1u.tsv` and its summary |
| `mast size lv -vdd 1.2 -rl 500 -cl 50p -iq 100u -alpha 0.2 -n 50 -gamma 5` (with `-cascode` and `-lcascode` for MN4's W/L ratio and length, `-lift` for the VBN lift, `-rz`, `-cz`, `-ra` and `-ca` for the damping RCs of nodes B and A) | W/L table, mirror poles and stability verdict, release check of node B at four points, MND's VDS, I_Q at the VBN of an MN4 copy and 3 sigma under it, and the sigma estimate on stdout, `build/size/ab_stage.spice`, `build/size/line_driver.param`, `build/size/ab_stage_bias.spice`, `build/size/miller.spice` |
| `mast size sdi -vdd 3 -iq 90u -m 5 -n 12 -gamma 5 -tech tests/fixtures/tutorial_035um.tech` | the SDI stage's devices and Quality Factors on stdout, or a refusal with the minimum supply (exit 3); no file |
| `mast size bias` | `build/size/bias_gen.spice` and `build/size/line_driver.spice` from `build/size/line_driver.param`, with the devices, the resistor, the generator's currents at the three corners and at the ends of the operating range, where its budget and gm/ID are checked, the release check with the replica's VBN and I_Q with VBN 3 sigma under the replica's on stdout; the NMOS mirror and DAC step from 4 um to 8 um, and say so, where the DAC unit would be under the minimum width (as for the line driver's own generator), which needs `make build/char/sg13_lv_nmos_8u.tsv`. The I_B of the `mast size lv` example above leaves the DAC unit under the minimum width even at 8 um, with MR at one or two units, and `mast size bias` refuses it |
| `mast qf line-driver -corner tt` (or `slow_hot`, `fast_cold`) | the `gmout` and `qf` decks on the schematic netlist in `build/qf/CORNER/`, and I_Q, I_DR, G_Mout, the second pole, the open-loop THD at 4, 6 and 8 times I_Q and each Quality Factor against its prediction as a table on stdout |
| `mast layout -cell ab_stage` (or `bias_gen`, `line_driver`) | `build/gds/CELL.gds`; every drawn `rppd` body (those of `bias_gen`, and RZ and RA of `ab_stage` where the netlist has them) is checked against the netlist |

`mast help` lists every command with its options. Errors exit with 2 for a bad argument or input and with 3 where a design check refuses.

## Documents

| document | contents |
|---|---|
| `doc/char.rst` | device characterisation |
| `doc/sizing.rst` | sizing of the low-voltage stage, its stability and the sizing study |
| `doc/benches.rst` | the line driver's loop, THD and swing benches and their figures |
| `doc/quality.rst` | the Quality Factors measured against their predictions |
| `doc/mc.rst` | the Monte Carlo of the line driver, generated by `make mc` |
| `doc/crossings.rst` | the line driver at the crossings of the operating range, generated by `make crossings` |
| `doc/sdi.rst` | sizing and headroom of the symmetric differential-input stage, compared with the tutorial |
| `doc/equations.rst` | the tutorial's equations as procedures, and the case files that check them |
| `doc/bias.rst` | bias generator, its sizing and the study of its attempts over the operating range |
| `doc/layout.rst` | layout generator |
| `doc/design_review.rst` | findings on the plan and the runs that cover them |
