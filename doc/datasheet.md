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

## Run

| Item | Value |
|---|---|
| Command | `signoff run signoff/ring.toml` |
| Run folder | build/signoff/ring |
| signoff version | 1.6c |
| Verdict | OPEN |
| Commit | 94000e8 |
| Date | 2026-12-26 |
