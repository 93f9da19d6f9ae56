# lpflow_isobufsrc_8 against the kit at tt_025C_1v80

The extracted lpflow_isobufsrc_8 lies 12.3 % from the kit's tables at tt (median kit over simulation 1.140) while lpflow_isobufsrc_1, drawn with the same output devices, holds 10 %. This study measures where that offset comes from. Every experiment runs the kit's full 7 by 7 grid of both arcs (A to X and SLEEP to X, both output edges) through the bench's own sizing session, step rule, session pool and cache, on a netlist edited for the experiment. The kit's tables are read with the bench's kit reader. The driver and its netlist edits are in studies/isobufsrc_8/, a folder that the bench never reads, and the per-point results go to build/studies/isobufsrc_8/.

The figures below were made by `BULIC_JOBS=2 tclsh studies/isobufsrc_8/probe.tcl` (with a cache shared with other runs) at commit 39c1b1a. The cell's Magic netlist is the one that `bin/bulic lib --set default --group kit --corner tt_025C_1v80 --variant extracted --cells lpflow_isobufsrc_8` writes at 2216342, which the driver extracts again. The base experiment reproduces the bench's library at every one of the 392 kit grid points to within 1 fs and gives the overall median (1.140) that signoff's reference check reported.

## 1 Method

Each table's figure is the median of kit over simulation over its 49 grid points. A point whose kit value is below 2 ps gives no meaningful ratio and is left out, which drops one point (SLEEP cell_fall at 1.5 ns and 14.5 fF). The column "all" is the median over the 391 remaining points of the eight tables. A figure above 1 means that the simulation is faster than the kit.

The experiments are listed below. Each edits the netlist of the base experiment and nothing else, except the step experiment, which edits the step rule, and the two model-set experiments.

| Experiment | Cell | Netlist | Change |
|---|---|---|---|
| base | isobufsrc_8 | extracted | none, as the bench characterises it |
| even | isobufsrc_8 | extracted | the fingers of each device share their node totals of ad, as, pd and ps evenly, as one merged device would carry them |
| no_junctions | isobufsrc_8 | extracted | ad, as, pd and ps removed (model default 0), as the kit's SPICE and the converted CDL give them |
| unshared | isobufsrc_8 | extracted | every finger as if it shared no diffusion (ad and as doubled, pd and ps doubled beyond the gate edge) |
| no_capacitors | isobufsrc_8 | extracted | every extracted capacitor removed |
| no_output_caps | isobufsrc_8 | extracted | every extracted capacitor on X removed |
| fine_step | isobufsrc_8 | extracted | maximum step of every point divided by 4, both edge windows and so the stop doubled |
| cdl_stress | isobufsrc_8 | extracted | the CDL's sa=0.265, sb=0.265 and sd=0.28 on every device |
| plain | isobufsrc_8 | plain | the converted CDL, as the bench characterises it |
| plain_unstress | isobufsrc_8 | plain | the converted CDL without sa, sb and sd |
| micro_binned | isobufsrc_8 | extracted | micro-binned models (libs.tech/ngspice/sky130.lib.spice, tt) |
| resistance | isobufsrc_8 | Magic with resistance | Magic's extresist netlist (wire, contact and diffusion resistance, coupling capacitance) |
| layout_only | isobufsrc_8 | Magic with resistance | as resistance, with nrd=0 and nrs=0 so that the models add no source and drain resistance of their own |
| x1_base, x1_micro, x1_resistance, x1_layout_only | isobufsrc_1 | as the isobufsrc_8 experiment of the same name | the reference cell under the same treatment |

## 2 Results

The medians of kit over simulation for every experiment are given below.

| Experiment | A cell_rise | A cell_fall | A rise_transition | A fall_transition | SLEEP cell_rise | SLEEP cell_fall | SLEEP rise_transition | SLEEP fall_transition | all |
|---|---|---|---|---|---|---|---|---|---|
| base           | 1.128 | 0.951 | 1.279 | 1.137 | 1.168 | 1.105 | 1.270 | 1.074 | 1.140 |
| even           | 1.128 | 0.951 | 1.279 | 1.137 | 1.168 | 1.105 | 1.270 | 1.074 | 1.140 |
| no_junctions   | 1.207 | 0.975 | 1.356 | 1.203 | 1.234 | 1.161 | 1.321 | 1.139 | 1.202 |
| unshared       | 1.059 | 0.930 | 1.190 | 1.080 | 1.119 | 1.063 | 1.133 | 1.025 | 1.086 |
| no_capacitors  | 1.273 | 1.061 | 1.370 | 1.327 | 1.256 | 1.189 | 1.323 | 1.151 | 1.262 |
| no_output_caps | 1.187 | 0.976 | 1.366 | 1.229 | 1.260 | 1.189 | 1.323 | 1.151 | 1.223 |
| fine_step      | 1.128 | 0.951 | 1.280 | 1.139 | 1.168 | 1.105 | 1.270 | 1.075 | 1.139 |
| cdl_stress     | 1.165 | 1.027 | 1.423 | 1.139 | 1.390 | 1.009 | 1.409 | 1.069 | 1.151 |
| plain          | 1.418 | 1.157 | 1.617 | 1.451 | 1.573 | 1.113 | 1.525 | 1.195 | 1.396 |
| plain_unstress | 1.308 | 1.099 | 1.431 | 1.463 | 1.332 | 1.207 | 1.362 | 1.224 | 1.325 |
| micro_binned   | 1.203 | 1.004 | 1.444 | 1.280 | 1.226 | 1.203 | 1.425 | 1.143 | 1.228 |
| resistance     | 0.975 | 0.896 | 0.924 | 0.879 | 1.020 | 0.965 | 0.989 | 0.910 | 0.962 |
| layout_only    | 1.028 | 0.930 | 0.990 | 0.918 | 1.064 | 0.988 | 1.060 | 0.948 | 0.996 |
| x1_base        | 0.912 | 0.934 | 0.839 | 0.992 | 0.888 | 0.986 | 0.842 | 0.982 | 0.931 |
| x1_micro       | 0.975 | 0.995 | 0.937 | 1.107 | 0.941 | 1.090 | 0.940 | 1.076 | 0.991 |
| x1_resistance  | 0.861 | 0.911 | 0.781 | 0.894 | 0.827 | 0.911 | 0.793 | 0.901 | 0.878 |
| x1_layout_only | 0.920 | 0.962 | 0.848 | 0.952 | 0.873 | 0.949 | 0.858 | 0.951 | 0.923 |

How far each edit moves the simulation is given below as the median of simulation over the base experiment of the same cell, and as the largest move of one point.

| Experiment | A cell_rise | A cell_fall | A rise_tr. | A fall_tr. | SLEEP cell_rise | SLEEP cell_fall | SLEEP rise_tr. | SLEEP fall_tr. | all | largest point |
|---|---|---|---|---|---|---|---|---|---|---|
| even           | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 0.1 % |
| no_junctions   | 0.956 | 0.982 | 0.934 | 0.950 | 0.961 | 0.958 | 0.936 | 0.959 | 0.960 | 59 % |
| unshared       | 1.043 | 1.017 | 1.072 | 1.047 | 1.037 | 1.039 | 1.061 | 1.040 | 1.039 | 53 % |
| no_capacitors  | 0.893 | 0.930 | 0.904 | 0.872 | 0.944 | 0.931 | 0.928 | 0.950 | 0.918 | 79 % |
| no_output_caps | 0.966 | 0.980 | 0.911 | 0.928 | 0.941 | 0.931 | 0.929 | 0.949 | 0.956 | 79 % |
| fine_step      | 1.000 | 1.000 | 1.000 | 0.998 | 1.000 | 1.000 | 1.000 | 0.999 | 1.000 | 0.2 % |
| cdl_stress     | 0.965 | 0.940 | 0.899 | 1.013 | 0.870 | 1.067 | 0.907 | 1.008 | 0.961 | 283 % |
| plain          | 0.847 | 0.831 | 0.803 | 0.838 | 0.751 | 0.997 | 0.804 | 0.916 | 0.840 | 186 % |
| plain_unstress | 0.842 | 0.910 | 0.838 | 0.824 | 0.906 | 0.888 | 0.867 | 0.909 | 0.873 | 149 % |
| micro_binned   | 0.932 | 0.949 | 0.894 | 0.887 | 0.951 | 0.904 | 0.897 | 0.944 | 0.918 | 112 % |
| resistance     | 1.151 | 1.075 | 1.337 | 1.343 | 1.159 | 1.171 | 1.280 | 1.196 | 1.204 | 134 % |
| layout_only    | 1.094 | 1.026 | 1.250 | 1.259 | 1.124 | 1.135 | 1.196 | 1.181 | 1.155 | 122 % |
| x1_micro       | 0.933 | 0.930 | 0.896 | 0.884 | 0.940 | 0.910 | 0.896 | 0.915 | 0.913 | 53 % |
| x1_resistance  | 1.046 | 1.019 | 1.092 | 1.102 | 1.059 | 1.078 | 1.073 | 1.092 | 1.069 | 35 % |
| x1_layout_only | 0.977 | 0.977 | 1.008 | 1.033 | 1.013 | 1.039 | 1.008 | 1.037 | 1.016 | 27 % |

The largest moves of 50 % and more fall on SLEEP cell_fall at the 0.65 ns and 1.5 ns slews, where the delay is a few picoseconds or crosses zero.

## 3 Where the error sits

The error of the base experiment grows with the load, as the medians per load position below show (position 0 is 0.5 fF, position 6 is 420 fF). Over the slews it changes less, and it falls toward the slowest input ramps.

| Table | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| A cell_rise           | 1.078 | 1.081 | 1.092 | 1.117 | 1.163 | 1.222 | 1.270 |
| A cell_fall           | 0.933 | 0.935 | 0.940 | 0.951 | 0.978 | 1.027 | 1.119 |
| A rise_transition     | 1.266 | 1.267 | 1.274 | 1.289 | 1.301 | 1.306 | 1.315 |
| A fall_transition     | 1.060 | 1.068 | 1.093 | 1.141 | 1.257 | 1.434 | 1.560 |
| SLEEP cell_rise       | 1.117 | 1.119 | 1.125 | 1.142 | 1.200 | 1.262 | 1.290 |
| SLEEP cell_fall       | 1.104 | 1.106 | 1.108 | 1.090 | 1.080 | 1.094 | 1.135 |
| SLEEP rise_transition | 1.145 | 1.151 | 1.177 | 1.237 | 1.302 | 1.306 | 1.309 |
| SLEEP fall_transition | 1.000 | 1.008 | 1.026 | 1.056 | 1.113 | 1.191 | 1.231 |

Splitting each table into its value at the least load (the intercept, set by the cell's own capacitance) and its slope between the two greatest loads (the output drive resistance) separates parasitic from drive errors. The medians over the slews are given below for the experiments that change either part.

| Experiment | Part | A cell_rise | A cell_fall | A rise_tr. | A fall_tr. | SLEEP cell_rise | SLEEP cell_fall | SLEEP rise_tr. | SLEEP fall_tr. |
|---|---|---|---|---|---|---|---|---|---|
| base          | intercept | 1.078 | 0.933 | 1.266 | 1.060 | 1.117 | 1.104 | 1.145 | 1.000 |
| base          | slope     | 1.313 | 1.312 | 1.319 | 1.649 | 1.311 | 1.171 | 1.318 | 1.235 |
| no_capacitors | intercept | 1.220 | 1.046 | 1.553 | 1.316 | 1.256 | 1.287 | 1.307 | 1.123 |
| no_capacitors | slope     | 1.314 | 1.326 | 1.319 | 1.635 | 1.312 | 1.171 | 1.318 | 1.235 |
| cdl_stress    | slope     | 1.529 | 1.245 | 1.513 | 1.536 | 1.528 | 1.101 | 1.512 | 1.163 |
| micro_binned  | slope     | 1.444 | 1.484 | 1.471 | 1.898 | 1.444 | 1.328 | 1.470 | 1.415 |
| resistance    | slope     | 1.051 | 1.052 | 1.038 | 1.074 | 1.048 | 0.982 | 1.034 | 0.946 |
| layout_only   | slope     | 1.119 | 1.104 | 1.109 | 1.136 | 1.115 | 1.027 | 1.107 | 1.005 |
| x1_base       | slope     | 0.843 | 1.016 | 0.844 | 1.042 | 0.839 | 0.974 | 0.842 | 0.978 |
| x1_layout_only | slope    | 0.869 | 0.956 | 0.869 | 0.963 | 0.865 | 0.959 | 0.867 | 0.956 |

Junction geometry and capacitors move the intercepts and leave every slope within 1 %. The slopes, which carry most of the offset, move only with the devices (stress terms, model set) and with series resistance.

The kit's isobufsrc_8 drives its largest loads with a slope 5.1 to 6.6 times shallower than its isobufsrc_1, although the x8 is drawn with exactly 8 copies of each output device of the x1 (8 fingers of 1.0 um pfet_01v8_hvt and 0.65 um nfet_01v8 per device, against one). The drive ratio of the two cells in the kit and in each pair of experiments is given below.

| Table | kit | base / x1_base | micro_binned / x1_micro | resistance / x1_resistance | layout_only / x1_layout_only |
|---|---|---|---|---|---|
| A cell_rise           | 5.14 | 7.98 | 7.99 | 6.69 | 6.60 |
| A cell_fall           | 6.01 | 7.76 | 7.75 | 6.95 | 6.95 |
| A rise_transition     | 5.11 | 8.00 | 8.00 | 6.62 | 6.53 |
| A fall_transition     | 5.23 | 8.25 | 8.28 | 6.17 | 6.15 |
| SLEEP cell_rise       | 5.12 | 7.99 | 7.99 | 6.69 | 6.60 |
| SLEEP cell_fall       | 6.64 | 8.01 | 8.01 | 7.15 | 7.11 |
| SLEEP rise_transition | 5.15 | 8.00 | 8.00 | 6.62 | 6.52 |
| SLEEP fall_transition | 6.33 | 7.99 | 7.97 | 6.67 | 6.63 |

The kit is consistent with itself in this respect. Across the whole isobufsrc family, and for inv_8 against inv_1, its drive per drawn output finger falls as fingers are added, as the table below shows (from the kit's transition slopes only, no simulation).

| Cell | Fingers | A rise_transition | A fall_transition | SLEEP rise_transition | SLEEP fall_transition |
|---|---|---|---|---|---|
| lpflow_isobufsrc_1  | 1  | 1.00 | 1.00 | 1.00 | 1.00 |
| lpflow_isobufsrc_2  | 2  | 0.87 | 1.05 | 0.87 | 0.98 |
| lpflow_isobufsrc_4  | 4  | 0.77 | 0.95 | 0.77 | 0.90 |
| lpflow_isobufsrc_8  | 8  | 0.64 | 0.65 | 0.64 | 0.79 |
| lpflow_isobufsrc_16 | 16 | 0.45 | 0.26 | 0.45 | 0.53 |
| inv_8 (against inv_1) | 8 | 0.71 | 0.93 | no arc | no arc |

## 4 Candidates

### 4.1 Finger splitting and junction geometry

Magic writes the 36 devices as single fingers. A diffusion strip shared by two fingers is split half to each (0.135 um of strip, ad=0.08775 on a 0.65 um nfet and 0.135 on a 1.0 um pfet), and the end fingers carry the whole end strip (0.169 to 0.28). Summed per node, X carries 1.40 um2 of n diffusion and 1.08 um2 of p diffusion. The CDL gives no junction geometry. Its area=0.063 and perim=1.14 are those of a 0.42 by 0.15 um gate on every device, the converter drops them, and the kit's SPICE gives w and l only, so the plain netlist runs with ad=as=pd=ps=0. Spreading the totals evenly over the fingers (even) changes nothing, as expected for junctions in parallel. Removing them moves the tables by -4 % and doubling them by +4 %, both on the intercepts only. The splitting does not explain the offset.

### 4.2 Capacitors

Removing every extracted capacitor makes the cell 8 % faster and removing those on X 4 % faster, on the intercepts only. The extracted capacitance on X (about 2.8 fF in all) is small against the 420 fF at which the error is largest. Capacitors do not explain the offset, and removing them widens it.

### 4.3 Step rule

A fourfold smaller maximum step with both edge windows doubled moves no median by more than 0.2 % and no point by more than 0.2 %, at the largest loads included. The step rule is not the cause.

### 4.4 Stress terms and the plain netlist

The CDL's stress terms, copied onto the extracted devices, make SLEEP cell_rise 13 % faster at the median (27 % at the worst point, as Design review of the BULIC architecture, finding F1, measured) and steepen the pullup drive. The overall median stays at 1.151, because the pulldown slows on SLEEP cell_fall. The plain netlist is 16 % faster than the extracted one and lies at 1.396, since it has both the stress terms and no junction or wiring capacitance. Without its stress terms it lies at 1.325. The pattern of the base experiment (error growing with load, slopes off by 17 % to 65 %) is that of a drive difference. Stress at the CDL's values moves drive the wrong way for the pullup, and the layout's own diffusion lengths give only 0.03 of that term on this cell (the same finding), so stress does not explain the offset.

### 4.5 Model set

The micro-binned models make both cells faster by the same amount (0.918 on isobufsrc_8, 0.913 on isobufsrc_1) and leave the drive ratio at 8.0. They bring isobufsrc_1 to 0.991 and take isobufsrc_8 to 1.228. The model set is not what sets isobufsrc_8 apart.

### 4.6 Series resistance

Magic's extraction with resistance (extresist, the kit's own Magic technology values) adds contact, diffusion, local interconnect and gate resistance. It slows isobufsrc_8 by 20 % and isobufsrc_1 by 7 %, nearly three times as much, as resistance shared by the eight fingers (straps, rails and gate distribution) would. The drive ratio falls from 8.0 to 6.1 to 7.2 against the kit's 5.1 to 6.6, and the x8's slopes come to within 7 % (resistance) and 14 % (layout_only) of the kit. Extresist counts the diffusion and contacts from the gate edge, which the models' own source and drain resistance (rsh times nrd and nrs, with 0.14/w squares by default) also covers in part, so the resistance experiment counts some resistance twice. The layout_only experiment removes the models' part and keeps the layout's. The truth lies between the two.

| Cell | base | layout_only | resistance |
|---|---|---|---|
| isobufsrc_8 | 1.140 | 0.996 | 0.962 |
| isobufsrc_1 | 0.931 | 0.923 | 0.878 |

## 5 Conclusion

The tt offset of lpflow_isobufsrc_8 is explained by series resistance of its layout, which the bench's Magic netlist leaves out because BULIC architecture, section 1.2, extracts coupling capacitance only. The C-only netlist scales the drive exactly with the finger count (8.0 between x8 and x1), while the kit's tables scale less than linearly across the whole isobufsrc family, as series resistance shared by the fingers would. With the layout's resistance in place of the models' own source and drain resistance, isobufsrc_8 lies at 0.996 and isobufsrc_1 at 0.923, so both hold the 10 % bound. With both resistances, isobufsrc_8 lies at 0.962 and isobufsrc_1 falls to 0.878.

Junction geometry and its splitting over fingers (-4 % to +4 %), capacitors (up to -8 %), the step rule (under 0.2 %), stress terms and the model set were measured and do not explain the offset. None of them is a bench fault, and the base experiment matches the bench's library to 1 fs, so the decks, the measurement and the netlist handling reproduce as intended. Nothing in bulic/ was changed. Adding resistance to the extracted variant is a change of BULIC architecture, section 1.2, and needs its own review. It also moves isobufsrc_1 and, untested here, the other four cells.

What is left unexplained is part of the kit's drive deficit at the largest loads. With the layout's resistance, the kit's x8 rise transition still grows 11 % faster with load than the simulated one, while the x1's grows 13 % slower, and the kit's drive ratio (5.1 on the rise) stays below the simulated 6.5. The split of the extracted resistance between contacts, diffusion and wires was not measured.

## 6 What was run and what was not

The 17 experiments above were run at tt_025C_1v80, each over all 49 points of both arcs, through the bench's sizing, step rule, retry rule and cache, together with the kit-only family comparison. Magic's netlists with resistance differ in text from run to run, so their four experiments are simulated again by each rerun of the driver.

Other corners, the other four cells, the signoff reference check on an edited netlist, Magic's extresist options other than a tolerance of 1 and a split of the extracted resistance by layer were not run.
