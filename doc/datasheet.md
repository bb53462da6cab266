<!-- written by `bobtau datasheet build/signoff/ring -o doc/datasheet.md`; do not edit, regenerate -->
# bobtau_ring

bobtau_ring is a ring oscillator of 3 resistor-loaded common-source stages in SKY130. Each stage's load is fed from VDD through a pfet header that EN switches. With EN low, start devices hold the ring nodes at defined levels and OUT is low. OUT is taken from the ring through a buffer that EN gates. The stages are sized as below in the schematic netlist build/cells/bobtau_ring.spice that the run read.

| Stage | nfet W × L (µm) | Load segments in series | Segment w × l (µm) | MiM units in parallel | Unit w × l (µm) |
|---|---|---|---|---|---|
| 1 | 5 × 6 | 2 | 0.35 × 3.5 | 2 | 4.03 × 4.03 |
| 2 | 5 × 6 | 2 | 0.35 × 3.5 | 2 | 4.03 × 4.03 |
| 3 | 5 × 6 | 2 | 0.35 × 3.5 | 2 | 4.03 × 4.03 |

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
| Frequency, typical corner, 27 C, 1.8 V | freq_tt | 16 to 24 | 18.803 | 18.803 | 18.803 | 18.803 | MHz | tt cload=5e-14 | +17.5 | met |
| Frequency over process, resistor and capacitor corners, -40 to 125 C, 1.62 to 1.98 V | freq_corners | 10 to 36 | 14.469 | 18.803 | 24.274 | 14.469 | MHz | ss_rhigh_chigh cload=5e-14 temp=-40 vdd=1.62 | +32.6 | met |
| EN rising to the third full-swing output edge | start | at most 300 | 61.47 | 78.734 | 103.49 | 103.49 | ns | ss_rhigh_chigh cload=5e-14 temp=-40 vdd=1.62 | +65.5 | met |
| Active supply current, output buffer included | idd_active | at most 150 | 40.379 | 59.698 | 90.127 | 90.127 | µA | ff_rlow_clow cload=5e-14 temp=125 vdd=1.98 | +39.9 | met |
| Supply current with EN low, typical corner, 27 C | idd_disabled | at most 50 | 1.3437 | 1.3437 | 1.3437 | 1.3437 | nA | tt cload=5e-14 | +97.3 | met |
| Layout area | area | at most 10000 | 1843.3 |  | 1843.3 | 1843.3 | µm² | the bounding box of bobtau_ring | +81.6 | met |
| Buffered output duty cycle | duty | 45 to 55 | 39.563 | 51.541 | 58.314 | 39.563 | % | ss_rlow_chigh cload=5e-14 temp=125 vdd=1.62 | -12.1 | missed (stretch) |
| Frequency sigma/mean over 30 mismatch samples, typical corner | freq_mismatch | at most 0.03 | 0.010498 |  | 0.010498 | 0.010498 |  | tt cload=5e-14, sigma/mean of 30 samples | +65.0 | met (stretch) |
| RMS period jitter, noise sources sized against .noise, typical corner | jitter | none |  |  |  |  | ps |  |  | not measured (stretch) |
| bobtau's predicted frequency against the extracted transient | prediction | at most 15 | 0.29776 | 0.40484 | 0.49217 | 0.49217 | % | fs | +96.7 | met (stretch) |
| Single stage: exact-model p1 against the p1 fitted to ngspice's AC sweep | stage_p1 | at most 10 | 0.080846 | 0.080846 | 0.080846 | 0.080846 | % | tt | +99.2 | met (stretch) |
| Ring, EN rising to the first full-swing output edge, typical corner | tran_first_edge_tt | none | 24.596 | 24.596 | 24.596 | 24.596 | ns | tt cload=5e-14 |  | measured (stretch) |
| Ring, EN rising to the third full-swing output edge, typical corner | tran_start_tt | none | 78.734 | 78.734 | 78.734 | 78.734 | ns | tt cload=5e-14 |  | measured (stretch) |
| Ring, active supply current, typical corner | tran_idd_tt | none | 59.698 | 59.698 | 59.698 | 59.698 | µA | tt cload=5e-14 |  | measured (stretch) |
| Verilog-A model, frequency, typical corner | model_freq_tt | none | 18.799 | 18.799 | 18.799 | 18.799 | MHz | tt cload=5e-14 |  | measured (stretch) |
| Verilog-A model, EN rising to the first full-swing output edge, typical corner | model_first_edge_tt | none | 24.597 | 24.597 | 24.597 | 24.597 | ns | tt cload=5e-14 |  | measured (stretch) |
| Verilog-A model, EN rising to the third full-swing output edge, typical corner | model_start_tt | none | 78.717 | 78.717 | 78.717 | 78.717 | ns | tt cload=5e-14 |  | measured (stretch) |
| Verilog-A model, active supply current, typical corner | model_idd_tt | none | 59.706 | 59.706 | 59.706 | 59.706 | µA | tt cload=5e-14 |  | measured (stretch) |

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

The layout of bobtau_ring (build/gds/bobtau_ring.gds) covers 1843.3 µm² (its bounding box) in the run in build/signoff/ring.

![layout of bobtau_ring](datasheet/layout.png)

## Verilog-A model

models/bobtau_ring.va is a behavioural model of bobtau_ring for simulating a system around it: `bobtau veriloga RUN -o models/bobtau_ring.va` writes it from a signoff run, and doc/views.md says how to include it in an ngspice deck. With EN above half the supply, OUT starts after the first-edge delay, its third edge comes at the start time, and it then runs at the fitted frequency and duty. With EN low, OUT is held low. Each figure is a quadratic in dv = V(VDD, VSS) - 1.8 V and dt = T - 27 °C, fitted by least squares to the tran figures of the run in build/signoff/ring at the 9 points of the typical corner below, with 50 fF on OUT. Outside 1.62 to 1.98 V and -40 to 125 °C, each quadratic keeps its value at the edge of that box. The model's supply current with EN low is the off bench's 1.3437 nA. With EN high it is the fitted current, less the fitted load's charge, plus the charge of the load that OUT drives. The model knows no process corner and no mismatch. The run's goals hold the model's frequency, first-edge delay and start within 2 % of tran's at the typical corner, and its current within 5 %.

### Fit points

The tran bench's figures at the points that the model is fitted to.

| Temperature (°C) | Supply (V) | Frequency (MHz) | First edge (ns) | Start (ns) | Current (µA) | Duty (%) |
|---|---|---|---|---|---|---|
| -40 | 1.62 | 16.949 | 28.435 | 88.584 | 46.291 | 51.965 |
| -40 | 1.8 | 18.37 | 24.464 | 79.942 | 54.401 | 54.406 |
| -40 | 1.98 | 19.699 | 21.79 | 73.508 | 62.846 | 56.401 |
| 27 | 1.62 | 17.559 | 28.449 | 86.477 | 50.5 | 48.265 |
| 27 | 1.8 | 18.803 | 24.596 | 78.734 | 59.698 | 51.541 |
| 27 | 1.98 | 19.962 | 21.931 | 72.872 | 69.247 | 54.267 |
| 125 | 1.62 | 19.345 | 27.919 | 81.146 | 56.851 | 43.236 |
| 125 | 1.8 | 20.288 | 24.28 | 74.789 | 67.763 | 47.951 |
| 125 | 1.98 | 21.186 | 21.757 | 69.985 | 78.969 | 51.573 |

### Parameters

Each figure is X_0 + X_v dv + X_t dt + X_vv dv² + X_vt dv dt + X_tt dt², with dv in V and dt in °C. The greatest residual is the largest (fit - tran) / tran over the fit points.

| Figure | Parameter X | Unit | X_0 | X_v | X_t | X_vv | X_vt | X_tt | Greatest residual (%) |
|---|---|---|---|---|---|---|---|---|---|
| frequency | freq | MHz | 18.7989 | 6.63425 | 0.0100674 | -1.13272 | -0.0153576 | 5.32967e-05 | +0.051 |
| first-edge delay | first | ns | 24.5919 | -17.9787 | -0.000561072 | 18.5149 | 0.00827341 | -2.96559e-05 | -0.136 |
| third-edge time (start) | start | ns | 78.7335 | -37.5734 | -0.0284752 | 29.0355 | 0.0661485 | -0.000131567 | -0.146 |
| active current | idd | µA | 59.706 | 52.1974 | 0.0803391 | 5.04372 | 0.0938043 | 1.7982e-05 | -0.052 |
| duty | duty | % | 51.5894 | 16.7044 | -0.0413342 | -10.7361 | 0.0657156 | 2.9118e-05 | -0.276 |

| Parameter | Value | Meaning |
|---|---|---|
| idd_off | 1.34367 nA | supply current with EN low |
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
| Commit | 02ebbd5 |
| Date | 2026-12-26 |
