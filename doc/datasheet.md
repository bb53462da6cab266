<!-- written by `bobtau datasheet build/signoff/ring -o doc/datasheet.md`; do not edit, regenerate -->
# bobtau_ring

bobtau_ring is a ring oscillator of 3 resistor-loaded common-source stages in SKY130. Each stage's load is fed from VDD through a pfet header that EN switches. With EN low, start devices hold the ring nodes at defined levels and OUT is low. OUT is taken from the ring through a buffer that EN gates. The stages are sized as below in the schematic netlist build/cells/bobtau_ring.spice that the run read.

| Stage | nfet W × L (µm) | Load segments in series | Segment w × l (µm) | MiM units in parallel | Unit w × l (µm) |
|---|---|---|---|---|---|
| 1 | 5 × 6 | 2 | 0.35 × 5.25 | 2 | 1.565 × 1.565 |
| 2 | 5 × 6 | 2 | 0.35 × 5.25 | 2 | 1.565 × 1.565 |
| 3 | 5 × 6 | 2 | 0.35 × 5.25 | 2 | 1.565 × 1.565 |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | power | Supply, specified from 1.62 to 1.98 V |
| VSS | ground | Ground |
| EN | input | Enable, active high. Low stops the ring and holds OUT low. |
| OUT | output | Clock output, specified with 50 fF on OUT |

## Specification

The figures are from the signoff run in build/signoff/ring (see Run). Least and greatest are taken over the row's points, and tt is the value at the typical corner, 27 °C and 1.8 V, without mismatch. Worst is the value at the point that signoff reports as the row's worst. The margin is the distance of the least value above a lower limit, or of the greatest value below an upper limit, in per cent of that limit. Where a row has both limits the smaller margin is given, and a negative margin means that the limit is missed. Stretch rows gate nothing.

| Row | Name | Limit | Least | tt | Greatest | Worst | Unit | Worst at | Margin (%) | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| Frequency, typical corner, 27 C, 1.8 V | freq_tt | 16 to 24 | 18.207 | 18.207 | 18.207 | 18.207 | MHz | tt cload=5e-14 | +13.8 | met |
| Frequency over process, resistor and capacitor corners, -40 to 125 C, 1.62 to 1.98 V | freq_corners | 10 to 36 | 14.474 | 18.207 | 22.502 | 14.474 | MHz | ss_rhigh_chigh cload=5e-14 temp=-40 vdd=1.62 | +37.5 | met |
| EN rising to the third full-swing output edge | start | at most 300 | 64.269 | 79.907 | 101.95 | 101.95 | ns | ss_rhigh_chigh cload=5e-14 temp=-40 vdd=1.62 | +66.0 | met |
| Active supply current, output buffer included | idd_active | at most 150 | 29.3 | 44.316 | 70.155 | 70.155 | µA | ff_rlow_clow cload=5e-14 temp=125 vdd=1.98 | +53.2 | met |
| Supply current with EN low, typical corner, 27 C | idd_disabled | at most 50 | 1.3437 | 1.3437 | 1.3437 | 1.3437 | nA | tt cload=5e-14 | +97.3 | met |
| Layout area | area | at most 10000 | 1663.8 |  | 1663.8 | 1663.8 | µm² | the bounding box of bobtau_ring | +83.4 | met |
| Buffered output duty cycle | duty | 45 to 55 | 48.512 | 56.257 | 62.114 | 62.114 | % | ss_rhigh_clow cload=5e-14 temp=-40 vdd=1.98 | -12.9 | missed (stretch) |
| Frequency sigma/mean over 30 mismatch samples, typical corner | freq_mismatch | at most 0.03 | 0.0076744 |  | 0.0076744 | 0.0076744 |  | tt cload=5e-14, sigma/mean of 30 samples | +74.4 | met (stretch) |
| RMS period jitter, noise sources sized against .noise, typical corner | jitter | none |  |  |  |  | ps |  |  | not measured (stretch) |
| bobtau's predicted frequency against the extracted transient | prediction | at most 15 |  |  |  |  | % |  |  | not measured (stretch) |
| Single stage: exact-model p1 against the p1 fitted to ngspice's AC sweep | stage_p1 | at most 10 | 0.080846 | 0.080846 | 0.080846 | 0.080846 | % | tt | +99.2 | met (stretch) |
| Ring, EN rising to the first full-swing output edge, typical corner | tran_first_edge_tt | none | 24.022 | 24.022 | 24.022 | 24.022 | ns | tt cload=5e-14 |  | measured (stretch) |
| Ring, EN rising to the third full-swing output edge, typical corner | tran_start_tt | none | 79.907 | 79.907 | 79.907 | 79.907 | ns | tt cload=5e-14 |  | measured (stretch) |
| Ring, active supply current, typical corner | tran_idd_tt | none | 44.316 | 44.316 | 44.316 | 44.316 | µA | tt cload=5e-14 |  | measured (stretch) |
| Verilog-A model, frequency, typical corner | model_freq_tt | none | 18.207 | 18.207 | 18.207 | 18.207 | MHz | tt cload=5e-14 |  | measured (stretch) |
| Verilog-A model, EN rising to the first full-swing output edge, typical corner | model_first_edge_tt | none | 24.023 | 24.023 | 24.023 | 24.023 | ns | tt cload=5e-14 |  | measured (stretch) |
| Verilog-A model, EN rising to the third full-swing output edge, typical corner | model_start_tt | none | 79.908 | 79.908 | 79.908 | 79.908 | ns | tt cload=5e-14 |  | measured (stretch) |
| Verilog-A model, active supply current, typical corner | model_idd_tt | none | 44.322 | 44.322 | 44.322 | 44.322 | µA | tt cload=5e-14 |  | measured (stretch) |

## Plots

The plots are drawn from the values of the run in build/signoff/ring.

### Frequency against temperature

![Frequency against temperature at each corner](datasheet/freq_corners.png)

### Active current against temperature

![Active current against temperature at each corner](datasheet/idd_active.png)

### Start time against temperature

![Start time against temperature at each corner](datasheet/start.png)

### Duty cycle against temperature

![Duty cycle against temperature at each corner](datasheet/duty.png)

### Frequency of the 30 mismatch samples

![histogram of the mismatch samples' frequency](datasheet/freq_mismatch.png)

## Area and layout

The layout of bobtau_ring (build/gds/bobtau_ring.gds) covers 1663.8 µm² (its bounding box) in the run in build/signoff/ring.

![layout of bobtau_ring](datasheet/layout.png)

## Verilog-A model

models/bobtau_ring.va is a behavioural model of bobtau_ring for simulating a system around it: `bobtau veriloga RUN -o models/bobtau_ring.va` writes it from a signoff run, and doc/views.md says how to include it in an ngspice deck. With EN above half the supply, OUT starts after the first-edge delay, its third edge comes at the start time, and it then runs at the fitted frequency and duty. With EN low, OUT is held low. Each figure is a quadratic in dv = V(VDD, VSS) - 1.8 V and dt = T - 27 °C, fitted by least squares to the tran figures of the run in build/signoff/ring at the 9 points of the typical corner below, with 50 fF on OUT. Outside 1.62 to 1.98 V and -40 to 125 °C, each quadratic keeps its value at the edge of that box. The model's supply current with EN low is the off bench's 1.3437 nA. With EN high it is the fitted current, less the fitted load's charge, plus the charge of the load that OUT drives. The model knows no process corner and no mismatch. The run's goals hold the model's frequency, first-edge delay and start within 2 % of tran's at the typical corner, and its current within 5 %.

### Fit points

The tran bench's figures at the points that the model is fitted to.

| Temperature (°C) | Supply (V) | Frequency (MHz) | First edge (ns) | Start (ns) | Current (µA) | Duty (%) |
|---|---|---|---|---|---|---|
| -40 | 1.62 | 16.505 | 27.702 | 89.513 | 33.662 | 56.592 |
| -40 | 1.8 | 17.913 | 24.099 | 81.069 | 39.506 | 58.51 |
| -40 | 1.98 | 19.219 | 21.613 | 74.695 | 45.809 | 60.317 |
| 27 | 1.62 | 16.954 | 27.437 | 87.469 | 37.509 | 53.66 |
| 27 | 1.8 | 18.207 | 24.022 | 79.907 | 44.316 | 56.257 |
| 27 | 1.98 | 19.372 | 21.576 | 74.062 | 51.562 | 58.767 |
| 125 | 1.62 | 18.172 | 26.52 | 82.624 | 44.014 | 50.751 |
| 125 | 1.8 | 19.2 | 23.395 | 76.409 | 52.251 | 54.184 |
| 125 | 1.98 | 20.158 | 21.127 | 71.555 | 60.847 | 57.3 |

### Parameters

Each figure is X_0 + X_v dv + X_t dt + X_vv dv² + X_vt dv dt + X_tt dt², with dv in V and dt in °C. The greatest residual is the largest (fit - tran) / tran over the fit points.

| Figure | Parameter X | Unit | X_0 | X_v | X_t | X_vv | X_vt | X_tt | Greatest residual (%) |
|---|---|---|---|---|---|---|---|---|---|
| frequency | freq | MHz | 18.2069 | 6.71799 | 0.00678862 | -1.34568 | -0.0122428 | 3.47302e-05 | -0.029 |
| first-edge delay | first | ns | 24.0181 | -16.1813 | -0.00387363 | 15.1337 | 0.0118241 | -2.96353e-05 | +0.188 |
| third-edge time (start) | start | ns | 79.9074 | -37.0386 | -0.0263275 | 26.4841 | 0.0633527 | -0.000107925 | -0.155 |
| active current | idd | µA | 44.3228 | 39.0296 | 0.0753475 | 6.46142 | 0.0788785 | 5.45893e-05 | -0.039 |
| duty | duty | % | 56.2854 | 13.7557 | -0.0288054 | -2.6466 | 0.0470712 | 7.0068e-05 | -0.156 |

| Parameter | Value | Meaning |
|---|---|---|
| idd_off | 1.34365 nA | supply current with EN low |
| cload_fit | 50 fF | the load on OUT in the fitted runs |
| rout | 100 Ω | OUT's drive resistance |
| edge_time | 0.7 ns | OUT's 10 to 90 % edge before rout |

## Run

| Item | Value |
|---|---|
| Command | `signoff run signoff/ring.toml` |
| Run folder | build/signoff/ring |
| signoff version | 1.6c |
| Verdict | OPEN |
| Commit | a9808d4 |
| Date | 2026-12-26 |
