# Ring oscillator and its path

## Design

Five inverter stages run on vreg. Each stage is a low-Vt inverter (pfet_01v8_lvt 24/0.35 µm, nfet_01v8_lvt 12/0.15 µm, four fingers each) with a high-resistance poly resistor between each drain and the output, about 0.15 kΩ on the pull-up side and 0.3 kΩ on the pull-down side. The resistors carry part of the stage's drive, so the frequency rises less steeply with vreg than a plain inverter ring would. The pull-up resistor is the shorter one because the 0.35 µm PMOS, the shortest low-Vt PMOS the kit models, already limits the rising edge. The PMOS gate is most of a stage's load, so it is narrower than in the first cut (28 µm). The drain areas in the netlist are those of the four-finger layout, where two fingers share each drain strip.

Each stage output carries a binary bank of MIM capacitors (32, 64 and 128 fF) switched to ground by standard NMOS devices 0.3 µm long. Inverters on vdd drive the switch gates, so a low band bit switches its capacitors in and the switch resistance does not move with the control voltage. The switches are resistive on purpose. A capacitor then weighs less in the fast bands, whose edges are short against its switch time constant, and the band steps of the binary bank come out nearly even. A narrow switch conducts less per micrometre than a wide one, so bit 1 is 1.8 times as wide as bit 0 instead of twice. Bit 2 is two fingers of bit 1 (1.52 µm in all) on one shared drain strip, which conducts twice as much as bit 1 and leaves a smaller drain junction on its bottom plate than a single finger would (see Attempts on the extraction margin). The MIM bottom plates face the switches, so their parasitic capacitance loads a stage only through the capacitor.

tap_a and tap_b are the outputs of stages 1 and 2, 216° apart. The control window is 5/12, 7/12 and 9/12 of vdd (bottom, middle and top), the middle being the preset level at which the band search judges a band.

## Floorplan and wire loads

The five stages sit in a row of 11 µm tiles, with the band switch drivers at the left end and the level shifter beyond them. Each tile holds, from the bottom, the vreg strap under the PMOS source bar and well tap, the PMOS in the n-well, the gate bars, the NMOS with the two resistors beside it, the vss rail on a substrate tap, switches 0 and 1 with their buses, c0 and c1 side by side, c2 above them, and switch 2 with its bus and a second vss rail at the top. Every switch stands at the edge of its own bottom plate and reaches it through one via stack. The output of each stage runs on met1 over its rp head to the input of the next tile, and up on met4 to its top plates. The output of stage 5 returns to stage 1 on met4 across the top of the PMOS row. The sketch is the drawn layout (x and y in µm).

```
 x    0       7.5      18.5      29.5      40.5      51.5     62.8
 y 38.9 +-------+---------+---------+---------+---------+--------+  vss rail met1 on a substrate tap
        |       |  xs2, sw2 met2 at y 37.2                       |
 y 34.5 |       +---------+---------+---------+---------+--------+
        |       |   c2    |   c2    |   c2    |   c2    |   c2   |  met3 plates, capm
 y 26.5 |       +---------+---------+---------+---------+--------+
        |       |  c0 c1  |  c0 c1  |  c0 c1  |  c0 c1  |  c0 c1 |  met4 riser up the middle of c1
 y 17.0 |       +---------+---------+---------+---------+--------+
 y 14.6 |drivers|  xs0 xs1, sw0 and sw1 met2 at y 15.45 and 14.85  |
 y 13.6 +-------+------------------------------------------------+  vss rail met1 on a substrate tap
        |       |  nmos 4 x 3 um | rp, rn (res_high_po) | lane    |
 y  9.0 |       |  gate bars, met1 to the next stage's input     |
 y  8.3 |       +------------------------------------------------+  n-well (vreg) from y 0.8 to 8.3
        |       |  pmos 4 x 6 um, dp bar met2 at y 7.65,          |
        |       |  n5 return met4 at y 6.9                        |
 y  0   +       +------------------------------------------------+  vreg strap met3, 2 um
                  stage 1   stage 2   stage 3   stage 4   stage 5
```

Inside a tile (x from its left edge) the input spine lies at 0.3 to 0.6 µm, the PMOS at 1.0 to 5.35 µm, the NMOS at 1.2 to 4.75 µm, and the two resistors at 5.5 to 10.9 µm with the output lane at 9.7 to 10.2 µm. The source strips are 0.79 µm wide and the drain strips 0.29 µm, which keeps the drain metal of every finger away from the source metal beside it. The drains leave on met2 bars over their own devices, dp at y 7.65 µm and dn at y 12.1 µm, so that no drain strip crosses a gate bar. c0 (4 × 4 µm) and c1 (4 wide, 8 high) stand from x 0.74 and 6.22 µm with their lower edges at y 17.05 µm, and c2 (8 × 8 µm) from x 2.2 µm at y 26.53 µm. The top plates are joined on met4 by a riser up the middle of c1 (x 7.8 µm), a link across to c0 and a short strip to the lane.

The wire loads below were estimated before the layout and carried in the schematic as capacitors until the layout replaced them (see Layout for the extracted figures). Wire capacitance is estimated from the capacitance section of the kit's Magic technology file for sky130A, for wires over field with their fringe and, where the route runs beside another, sidewall coupling taken to ground.

| Layer, width | Area | Fringe, each edge | To ground a µm | Neighbour at minimum space |
|---|---|---|---|---|
| met1, 0.14 µm | 25.8 aF/µm² | 40.6 aF/µm | 85 aF | 44 aF/µm |
| met2, 0.14 µm | 17.5 aF/µm² | 37.8 aF/µm | 78 aF | 50 aF/µm |
| met3, 2 µm | 12.4 aF/µm² | 41.0 aF/µm | 107 aF | |
| met4, 0.3 µm | 8.4 aF/µm² | 36.7 aF/µm | 76 aF | |

| Net | Route | Estimate |
|---|---|---|
| stage output (tap_a, tap_b, n3, n4) | 20 µm met1 from the resistor heads to the next gates and the capacitor stack, 20 µm met2 to the next tile, 12 µm met4 over the top plates, a neighbour along half the met1, contacts and vias | 5 fF |
| n5 | as a stage output, plus 80 µm met2 back along the row | 12 fF |
| dp, dn | drain combs, 21 and 13 µm met1 | 2.5 and 1.5 fF |
| b0, b1, b2 | met3 bottom plate of each MIM (capm plus 0.15 µm enclosure, to substrate) and the via stack to its switch | 1.4, 1.9 and 2.6 fF |
| sw0, sw1, sw2 | 108 µm met2 from the drivers along the row | 10 fF each |
| vreg | 100 µm met3 strap, 2 µm wide, over the PMOS row | 10 fF |

The taps run 20 to 40 µm to the level shifter, inside the 5 fF that pll_top and the bands testbench already put on tap_a and tap_b.

## Expected extraction ratio

An extracted ring was expected to run at 0.93 of the schematic with the wire loads above. That schematic carried the device junctions by the layout's own drain areas, the gate and overlap capacitance (in the device models), the MIM and poly resistor capacitance (in their models, which Magic leaves to the models) and the wire loads above. Extraction was expected to add wires longer than sketched, coupling between neighbouring stage outputs that switch in opposite directions, contacts and vias, the field poly of the gate straps and any difference between the drawn and estimated drain areas. Together these are put at 5 fF on each stage output. Adding 5 fF to every stage output of this ring lowered band 7 at mid-window from 591.0 to 565.4 MHz (4.3 %) and at the window top from 842.7 to 808.2 MHz (4.1 %), in a copy of the bands testbench with bands 0, 6 and 7 only (ss, schematic, not kept). That gives 0.95, and 0.93 leaves room for the estimate being short by half. Against a bare schematic without junction areas or wire loads an extracted ring runs at 0.45 to 0.8, and that schematic carried most of that difference. The drawn ring runs at 0.939 of it (see Layout). On an intermediate ring (20/14 µm devices), the floorplan loads alone took 9 % off band 7 at ss.

The project rows at ss therefore ask:

- band_high_mhz ≥ 530 / 0.93 × 1.1 = 626.9, rounded up to 627 MHz
- mid_fast_mhz ≥ 465 / 0.93 × 1.1 = 550.0 MHz

## Layout

layout/ring.py draws the ring with klayout.db on the kit's layers, and `make layout` runs it with $PYTHON_EXE into build/layout/ring.gds, which signoff/ring.toml signs off. The cell is 62.8 × 38.9 µm, 2441.7 µm² (ring.area_um2 of `signoff run signoff/ring.toml`). doc/plots/ring_layout.png shows it and is made by `python3 scripts/plot_layout.py build/layout/ring.gds`.

| Port | Layer | Label at (x, y µm) |
|---|---|---|
| vss | met1 rail, y 13.6 to 14.6 | (0.5, 14.1) |
| vdd | met1 rail of the drivers, y 20.7 to 21.4 | (3.0, 21.05) |
| band2, band1, band0 | met1 driver inputs | (0.515, 16.365), (2.615, 16.365), (4.715, 16.365) |
| vreg | met3 strap, y 0 to 2 | (17.5, 1.0) |
| tap_a, tap_b | met4 lane at the top plates of stages 1 and 2 | (17.45, 17.7), (28.45, 17.7) |

The drawing departs from the floorplan sketched before the layout in these ways. The tiles are 11 µm wide because c0 and c1 stand side by side under c2, with their bottom plates 1.2 µm apart (capm.2b), and switch 2 has its own rail above c2. The resistors lie beside the NMOS since they must stay outside the n-well and 0.48 µm from diffusion. The top plates are contacted along one short strip each instead of met4 over their whole area (see Design failures). The n-well is one strip under all five PMOS, and the switch drivers have their own n-well on vdd. The drivers stand in the order of band2, band1 and band0 from the left, so that the sw2 bus climbs to the top rail without crossing the other buses, and the two vss rails are joined on met2 along the left edge.

| Check | Command | Result |
|---|---|---|
| DRC, kit's KLayout deck (sky130A_mr.drc) and Magic's drc(full) | `signoff run signoff/ring.toml` | no violation |
| LVS, Magic extraction and netgen | `signoff run signoff/ring.toml` | 56 devices and 8 ports match |
| ring_fast, extracted, tt / ss / ff | `signoff run signoff/ring.toml` | 1045.1 / 789.9 / 1380.0 MHz, at least 627 |
| switch_gate_contact fault | `signoff run signoff/ring.toml` | caught by LVS |
| verdict | `signoff run signoff/ring.toml` | SIGNOFF PASS ring: 6 passed; not applicable: lef, rebuilt, goals |

The capacitances below come from the extracted netlist that `signoff extract signoff/ring.toml ring` writes (build/extracted/ring.spice, capacitance only), for this drawing and for the first one (commit cba745a). Each total counts every capacitor on the net, to vss and to other nets, and the stage nets are those of stage 3.

| Net | Estimate | First drawing | Extracted total | of which to vss |
|---|---|---|---|---|
| tap_a, tap_b, n3, n4 | 5 fF | 13.9 fF | 9.5 fF | 3.7 fF |
| n5 | 12 fF | 24.6 fF | 14.3 fF | 7.0 fF |
| sw0, sw1, sw2 | 10 fF each | 20.9, 26.3, 22.8 fF | 10.2, 12.2, 12.4 fF | 4.2, 6.1, 11.0 fF |
| vreg | 10 fF | 127.2 fF | 67.6 fF | 45.8 fF |
| dp, dn | 2.5, 1.5 fF | 5.9, 4.5 fF | 4.7, 3.0 fF | 0.5, 2.3 fF |
| b0, b1, b2 | 1.4, 1.9, 2.6 fF | 5.3, 5.9, 6.0 fF | 1.8, 4.2, 3.2 fF | 0.8, 1.2, 1.9 fF |

A stage output carries 3.7 fF to vss, 1.3 fF to vreg (the next stage's PMOS gate bar and finger ends over the n-well), 2.9 fF to its own bottom plates and 1.1 fF to the next stage's drains. The share to its own bottom plates lies in parallel with the capacitors, so band 7 does not see it. 2.1 fF of it comes from the riser over the middle of c1, which adds 3.3 % to c1 when it is switched in, against 2.0 % in the first drawing. Of the rest, the next stage's gate bars and fingers with the met1 hop make about 2.5 fF, the two outer resistor heads with the output lane and its via stack 1.7 fF, and the met4 lane and top-plate strips 1.4 fF. Without their share to the output the bottom plates carry 1.5, 2.1 and 2.7 fF, close to the estimates and to the plates' own fringe, against 4.2, 4.6 and 4.6 fF in the first drawing. dp carries 2.9 fF to vreg and dn 2.3 fF to vss from the li and met1 of their drain strips along the gate fingers. The return of stage 5 adds 4.9 fF to n5.

The ring_fast bench at tt gives 1111.3 MHz on the schematic with the estimated wire loads (spice/ring.spice of commit 529a715, `signoff sim` of a copy of signoff/ring.toml that names it, `--corner tt --schematic`) and 1045.1 MHz extracted, a ratio of 0.940 against the 0.93 expected (1043.1 MHz, 0.939, before switch 2 was split into two fingers). The first drawing gave 959.3 MHz, 0.863. Part of the remaining difference is not wiring. The extraction simulates each transistor finger by finger (w = 6 and 3 µm), while the schematic has one 24 µm and one 12 µm device, and splitting the two devices of that schematic into four fingers each lowers it from 1111.3 to 1088.0 MHz (a copy of the ring_fast deck run with ngspice at tt, not kept). Against that figure the extracted ring runs at 0.961.

Extracted against schematic, band by band, at mid-window and at the window top (bands bench in the clean-clone sign-offs of commit fc746e5, extracted ring, and of commit 529a715, schematic with the estimated wire loads):

| band | tt, mid / top | ss, mid / top | ff, mid / top |
|---|---|---|---|
| 0 | 0.932 / 0.921 | 0.934 / 0.893 | 0.919 / 0.919 |
| 1 | 0.928 / 0.914 | 0.929 / 0.890 | 0.916 / 0.914 |
| 2 | 0.929 / 0.911 | 0.926 / 0.897 | 0.917 / 0.914 |
| 3 | 0.922 / 0.911 | 0.920 / 0.910 | 0.913 / 0.912 |
| 4 | 0.914 / 0.918 | 0.912 / 0.923 | 0.906 / 0.915 |
| 5 | 0.912 / 0.926 | 0.915 / 0.932 | 0.904 / 0.920 |
| 6 | 0.919 / 0.933 | 0.924 / 0.937 | 0.913 / 0.926 |
| 7 | 0.927 / 0.939 | 0.932 / 0.943 | 0.920 / 0.933 |

The schematic was given 0.93 and 10 % beyond it. The ratio runs from 0.89 to 0.94, so the locked band rows keep their margin, and the project's row at ss for band 7 at mid-window (550 MHz) read 549.2 MHz, 0.2 % short (attempt 2 of Attempts on the extraction margin). In that sign-off band_high_mhz is 1043.5, 792.9 and 1374.1 MHz at tt, ss and ff, mid_fast_mhz 733.7, 549.2 and 991.9 MHz, and div2_ok 1 at every corner, since the bands bench now gives the slow bands and the window bottom runs long enough for a whole cnt_clk period (44 ns and three times that at the bottom). The first runs on the extracted ring gave div2_ok = 0 at ss, with "divider gave under one period" for band 0 at 0.7125 and 0.9475 V, because the ring ran slower than the 36 ns runs were sized for; the same runs at ss and -40 °C failed on the measure t2, which a drift run's band with under two periods at the window bottom cannot give and which the bench already counts as three periods, so t2 is now in the bench's may_fail (`signoff sim signoff/pll.toml bands --corner ss`, commit cba745a).

## Attempts on the extraction margin

The project's row band_mid_fast_margin asks for 550 MHz from band 7 at mid-window at ss on the extracted ring. Every switch is open in band 7, so each bottom plate floats behind its capacitor, and a stage output carries through the capacitor what the plate carries to vss and to other nets. That is the plate's own fringe and area, its tab and via stack, and the drain junction and gate overlap of the open switch.

| # | Change | mid_fast_mhz at ss, extracted | Run |
|---|---|---|---|
| 1 | first drawing, band switches in the NMOS row about 16 µm below their plates | 504.4 MHz, unmet | bands bench at ss on the first drawing (commit cba745a) |
| 2 | switches at the edges of their plates, PMOS row below the NMOS, c2 above c0 and c1 in 11 µm tiles | 549.2 MHz, unmet by 0.8 MHz | bands bench in the clean-clone sign-off of commit fc746e5 |
| 3 | switch 2 drawn as two fingers of switch 1 (2 × 0.76 µm) on one shared drain strip, in place of one 1.34 µm finger | 550.5 MHz, met by 0.46 MHz | `signoff sim signoff/pll.toml bands --corner ss -j 1 --out build/signoff/bands_ss` |

In attempt 3 the drain of switch 2 on b2 shrank from 0.389 µm² and 3.26 µm of perimeter to 0.220 µm² and 2.1 µm, with a source strip to vss on either side. The wiring on b2 fell from 3.25 to 3.17 fF, 1.92 fF of it to vss (`signoff extract signoff/ring.toml ring`, capacitance only). The switch is 1.52 µm wide in all instead of 1.34 µm, which puts 13 % more gate overlap on b2 while it is open. Each finger conducts as much as switch 1, so bit 2 now conducts twice as much as bit 1, where the single finger was 1.76 times as wide. The band steps hardly moved (mid_step_pct 20.1 % at tt, 20.9 % at ss). The margin of 0.46 MHz (0.08 %) is worth about 0.1 fF on each stage output, by the sensitivity found before the layout (5 fF on every output took 4.3 % off band 7 at ss), so any later change to the plates, their tabs or the output lanes must be checked against this row. The row judges the nominal ring. With mismatch (8 samples in the same run) band 7 at mid-window spans 546.4 to 553.8 MHz, and the band overlap 81.9 to 82.7 %.

The band figures of attempt 3 (extracted ring, `signoff sim signoff/pll.toml bands --corner C --samples 0 -j 2`, the same at ss as the run above) are below, with those of attempt 2 (clean-clone sign-off of commit fc746e5) in parentheses where they moved.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| band_low_mhz | 92.6 | 65.6 | 151.4 | ≤ 370 |
| band_high_mhz | 1045.5 (1043.5) | 794.6 (792.9) | 1376.2 (1374.1) | ≥ 530, and ≥ 627 at ss |
| band_overlap_pct | 83.4 (82.7) | 82.3 (81.7) | 84.1 (83.3) | ≥ 10 |
| mid_fast_mhz | 735.2 (733.7) | 550.5 (549.2) | 993.5 (991.9) | ≥ 465, and ≥ 550 at ss |
| mid_slow_mhz | 253.3 (255) | 185.2 (187) | 374.7 (378) | ≤ 427 |
| mid_span | 2.90 (2.88) | 2.97 (2.94) | 2.65 (2.63) | ≥ 2.5 at tt |
| mid_step_pct | 20.1 | 20.9 | 18.2 | ≤ 21 at tt |
| tune_min | 3.37 | 3.45 | 2.95 | ≥ 1.6 at tt |
| gain_mid_min_per_v | 1.61 | 1.74 | 1.39 | ≥ 0.8 |
| gain_mid_max_per_v | 2.48 (2.57) | 3.05 (3.12) | 2.01 (2.10) | ≤ 1.2, unmet |
| duty_min_pct | 48.7 | 49.0 | 49.3 | ≥ 48 |
| duty_max_pct | 50.7 | 50.7 | 51.4 | ≤ 52 |
| div2_ok | 1 | 1 | 1 | 1 |
| drift_room_pct | 52.0 | 47.4 (47.1) | 39.1 (38.6) | ≥ 5, at -40 and 125 °C |

Against the schematic with the estimated wire loads (commit 529a715, Bands below) band 7 now runs at 0.929, 0.934 and 0.922 of it at mid-window at tt, ss and ff.

The figures above were read from 6 ns into each job, while the regulator was still settling and with the floating plates of stages 1 and 4 a swing low (see Frequency window and Design failures). Read once the ring has settled, the same ring gives band 7 at mid-window at 734.5, 548.5 and 993.9 MHz at tt, ss and ff, so band_mid_fast_margin is missed at ss by 1.5 MHz.

## Bands

Figures are from `signoff sim signoff/pll.toml bands --corner C --samples 0` (schematic, with the estimated wire loads that the layout later replaced). A run took 2.2 to 3 minutes of wall time while other simulations shared the machine, where CPU times read up to three times high.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| band_low_mhz | 102.1 | 71.3 | 170.8 | ≤ 370 |
| band_high_mhz | 1111 | 841.0 | 1473 | ≥ 530, and ≥ 627 at ss |
| band_overlap_pct | 82.6 | 81.4 | 82.9 | ≥ 10 |
| mid_fast_mhz | 791.6 | 589.3 | 1078 | ≥ 465, and ≥ 550 at ss |
| mid_slow_mhz | 273.8 | 199.7 | 410.8 | ≤ 427 |
| mid_span | 2.89 | 2.95 | 2.63 | ≥ 2.5 at tt |
| mid_step_pct | 20.3 | 20.5 | 17.6 | ≤ 21 at tt |
| tune_min | 3.13 | 3.26 | 2.71 | ≥ 1.6 at tt |
| gain_mid_min_per_v | 1.53 | 1.69 | 1.31 | ≥ 0.8 |
| gain_mid_max_per_v | 2.59 | 3.20 | 2.08 | ≤ 1.2, unmet |
| duty_min_pct | 48.7 | 49.2 | 49.1 | ≥ 48 |
| duty_max_pct | 51.0 | 51.1 | 51.8 | ≤ 52 |
| div2_ok | 1 | 1 | 1 | 1 |
| drift_room_pct | 50.3 | 47.9 | 39.7 | ≥ 5, at -40 and 125 °C |

The gain is d(ln f)/d(vctrl) from 50 mV either side of mid-window. Every row is met except ring_gain_high (see the attempts below). Frequencies of clk_vco in MHz at tt:

| band | 0.75 V | 1.05 V | 1.35 V | gain at 1.05 V |
|---|---|---|---|---|
| 0 | 102 | 274 | 514 | 2.37 /V |
| 1 | 114 | 309 | 597 | 2.43 /V |
| 2 | 128 | 352 | 688 | 2.49 /V |
| 3 | 146 | 412 | 802 | 2.59 /V |
| 4 | 170 | 473 | 856 | 2.44 /V |
| 5 | 205 | 569 | 958 | 2.31 /V |
| 6 | 259 | 673 | 1031 | 1.94 /V |
| 7 | 355 | 792 | 1111 | 1.53 /V |

The band nearest each target at mid-window, which the search picks, and its gain there:

| corner | 384 MHz | 448 MHz | 512 MHz |
|---|---|---|---|
| tt | band 3, 2.59 /V | band 4, 2.44 /V | band 4, 2.44 /V |
| ss | band 4, 3.07 /V | band 5, 2.74 /V | band 6, 2.18 /V |
| ff | band 0, 2.00 /V | band 1, 2.03 /V | band 2, 2.05 /V |

Over the lock bands of every corner and N the gain runs from 2.00 to 3.07 per volt, a spread of 1.54 (the first cut's was 1.12 to 1.76, 1.57).

With mismatch (`--corner tt --samples 8 -j 1`, schematic) the band overlap is 82.4 to 82.9 %. The duty is 48.3 to 52.7 % over the ring-driven points and 46.6 to 51.3 % at 1.2 times the top, where the second level shifter draws its own mismatch. The duty rows judge the nominal circuit, and the spread with mismatch is listed in signoff/pending.

doc/plots/bands_tt.png shows the same points and is made by `python3 scripts/plot_bands.py <run folder>/bands.csv`.

A run at a corner's own temperature simulates all 46 jobs (8 bands at 5 control voltages, then the drift jobs) and prints every figure. Two kinds of run need less, and the testbench simulates only what their rows read:

| Run | Row | Jobs | Prints |
|---|---|---|---|
| corner (tt 27 °C, ss 125 °C, ff -40 °C) | every row | 40 band points, level shifter from trapezoid taps, 6 drift jobs | every figure |
| mismatch sample (MC_MM_SWITCH = 1) | band_overlap_mismatch | every band at the window's bottom and top (16) | band_overlap_pct |
| temperature point away from the corner's own | band_drift_cold, band_drift_hot | every band at mid-window (8), then the drift jobs | drift_room_pct |

signoff writes MC_MM_SWITCH = 1 into a sample's deck and 0 into every other. Nothing but the temperature and the title line tells a temperature point from the corner's own run (`* run at tt, 1.8 V, -40 C` against `* run at tt, 1.8 V, 27 C`), so the testbench reads the corner's name from the title and compares the run's temperature with that corner's own. A point at the corner's own temperature (125 °C at ss, -40 °C at ff) would be the same deck as the corner's own run and runs every job, as does a run whose title names another corner (the crossing corners of scripts/crossings.py). The sign-off runs no such point: band_drift judges each corner's nominal run, band_drift_cold adds -40 °C at tt and ss, and band_drift_hot adds 125 °C at tt and ff. In every run a band chosen for two targets is run once at the other temperature. `--at every_job=1` runs every job at a temperature point or in a sample, for the full set of figures there (Temperature extremes and crossings). Without it, `signoff sim ... --at temp=-40` judges every row at that point and reports all but the drift rows as not measured.

## Temperature drift of the chosen band

The search runs once at power-up and the chip may then drift across -40 to 125 °C. The bands testbench picks, at its own temperature, the band whose mid-window frequency is nearest each target (384, 448 and 512 MHz), as the search's last step does. It then moves to the opposite end of the temperature range (125 °C from a run at 42.5 °C or below, -40 °C otherwise) and runs that band at the window's two ends. drift_room_pct is the least room, in percent of the target, between the target and the nearer window end. A ring that gives under two rising edges in its window by 200 ns at the bottom of a drift run is taken as two periods in 165 ns, more than it has, which can only shrink its room (see Frequency window). At ss and -40 °C bands 5 and 6 run at 35.4 and 45.6 MHz at 0.7125 V on the extracted ring.

| run | temperature of the search, of the check | 384 MHz | 448 MHz | 512 MHz | drift_room_pct |
|---|---|---|---|---|---|
| tt | 27, 125 °C | band 3, 50.3 % | band 4, 51.0 % | band 4, 57.1 % | 50.3 |
| tt, temp -40 | -40, 125 °C | band 3, 50.3 % | band 4, 51.0 % | band 5, 48.8 % | 48.8 |
| tt, temp 125 | 125, -40 °C | band 2, 59.2 % | band 3, 61.9 % | band 4, 57.8 % | 57.8 |
| ss | 125, -40 °C | band 4, 47.9 % | band 5, 56.9 % | band 6, 62.4 % | 47.9 |
| ss, temp -40 | -40, 125 °C | band 6, 51.4 % | band 6, 58.3 % | band 7, 49.6 % | 49.6 |
| ff | -40, 125 °C | band 0, 39.7 % | band 1, 43.1 % | band 2, 44.5 % | 39.7 |
| ff, temp 125 | 125, -40 °C | band 0, 55.5 % | band 0, 55.6 % | band 1, 54.2 % | 54.2 |

The runs are `signoff sim signoff/pll.toml bands --corner C --samples 0`, with `--at temp=-40,125` or the single temperature for the rows marked so (schematic). Every chosen band keeps at least 39 % of room, because the band plan's span and tuning are set for the corners and extraction, which are wider than a temperature drift at one corner.

## Temperature extremes and crossings

The bands testbench was also run at both temperature extremes at tt, at ss and -40 °C (slow and cold) and at ff and 125 °C, at the corner's 1.89 V and at 1.71 V (fast and hot at low supply), with `--at temp=...` and `--at vdd=1.71` (schematic). These are not corners of the specification, and no row but drift_room_pct is judged there.

| figure | tt, -40 °C | tt, 125 °C | ss, -40 °C | ff, 125 °C | ff, 125 °C, 1.71 V |
|---|---|---|---|---|---|
| band_low_mhz | 76.8 | 134.4 | 35.7 or less | 231.4 | 185.1 |
| band_high_mhz | 1190 | 1014 | 953.5 | 1231 | 1111 |
| mid_fast_mhz | 821.6 | 743.5 | 584.2 | 933.5 | 820.0 |
| mid_slow_mhz | 249.0 | 310.1 | 142.6 | 466.4 | 387.2 |
| mid_step_pct | 24.8 | 16.7 | 37.4 | 13.6 | 14.1 |
| gain_mid_min_per_v | 1.77 | 1.34 | 2.70 | 1.12 | 1.35 |
| gain_mid_max_per_v | 2.67 | 2.51 | 3.63 | 2.04 | 2.32 |
| duty_min_pct | 47.3 | 49.9 | 44.9 | 50.6 | 50.1 |
| duty_max_pct | 50.6 | 52.0 | 49.6 | 53.0 | 52.1 |

At ss and -40 °C bands 0, 1, 2 and 4 give under two periods in the run at the window bottom (0.7125 V) and the others run at 34 to 95 MHz. A ring stopped at the window bottom gives the detector no feedback edges, so it can only pump up, which was not simulated. The divider check found under one cnt_clk period in several of those short runs, so div2_ok reads 0 there without a divider fault being shown. At ff and 125 °C the slowest band's middle is 466 MHz, over 427 MHz, and 384 MHz then sits below every band's middle, while band 0 still covers it at 231 MHz at the window bottom. The level shifter's duty moves by about 2.5 % across the temperature range at one corner, low when cold and high when hot, and falls outside 48 to 52 % at all three crossings, by 0.1 % at fast and hot at low supply. The drift room there is 46.7 %. These cases are listed in signoff/pending.

## Run time of the bands testbench

Up to commit 1b0a687 every transient of a job ran with a largest step of 15 ps (the present rule is in Step and opening by corner), and the step stays at that size almost everywhere: a nominal run at tt accepts 159,938 time points, against 158,800 from the run lengths divided by 15 ps. The time points are proportional to the largest step, so the step check below compares whole runs. The runs are the deck that `signoff sim signoff/pll.toml bands --corner tt` writes, rerun with ngspice and the same start-up file, with `rusage all` added, extracted ring, on commit 10883fc with the testbench as committed (before) and as in the working tree with the run kinds above (after). Commit 5ca5ab2 differs from 10883fc in .ci/run only.

| figure | 15 ps | 7.5 ps | 15 ps, 20 ps for bands 0 to 3, three times that at the window bottom |
|---|---|---|---|
| band_low_mhz | 92.5734 | 92.5751 | 92.5694 |
| band_high_mhz | 1045.55 | 1047.12 | 1045.55 |
| band_overlap_pct | 83.4144 | 83.4036 | 83.4355 |
| mid_fast_mhz | 735.158 | 735.499 | 735.158 |
| mid_slow_mhz | 253.336 | 253.348 | 253.317 |
| mid_span | 2.90191 | 2.90312 | 2.90213 |
| mid_step_pct | 20.111 | 20.1167 | 20.111 |
| tune_min | 3.37032 | 3.37552 | 3.36929 |
| gain_mid_min_per_v | 1.60797 | 1.61065 | 1.60797 |
| gain_mid_max_per_v | 2.48114 | 2.48163 | 2.48114 |
| duty_min_pct | 48.6898 | 48.7149 | 48.6898 |
| duty_max_pct | 50.6571 | 50.6768 | 50.6571 |
| div2_ok | 1 | 1 | 1 |
| drift_room_pct | 51.9737 | 51.9717 | 51.9864 |
| accepted time points | 159,938 | 318,717 | 94,119 |
| CPU (user) | 3.97 min | 7.45 min | 2.51 min |

At 15 ps band 7 at the window top reads 0.15 % under the 7.5 ps run, so the fast points need the step they have, and rows with a lower limit read on the safe side. The slow points have 100 to 700 steps a period, but their clock crossings are those of the level shifter and divider, whose edges are as short in every band. The coarser steps of the third column, which keep 64 or more steps a ring period, moved band_low_mhz, band_overlap_pct, mid_slow_mhz and drift_room_pct by 1.6 to 6 times the difference between 15 and 7.5 ps (drift_room_pct by 0.013 %, against 0.002 %), so 15 ps stays for every job and 10 ps for the level shifter from trapezoid taps.

Time points and CPU of the runs at tt before and after the run kinds, from the same reruns (load average about 5 on 8 cores for the temperature points, 5 to 11 for the others):

| run | jobs, before / after | time points, before / after | CPU (user), before / after |
|---|---|---|---|
| corner | 46 / 46 | 159,938 / 159,938 | 3.97 min / unchanged |
| mismatch sample | 46 / 16 | about 160,000 / 74,800 | about 4 min / 1.80 min |
| temperature point -40 °C | 46 / 12, band 5 chosen twice | 155,244 / 32,636 | 3.42 / 0.90 min |
| temperature point 125 °C | 46 / 14 | 164,926 / 49,186 | 3.62 / 1.30 min |

`signoff sim signoff/pll.toml bands --corner tt --samples 2 -j 2` (the corner, two samples and both temperature points) took 11.6 min of wall time and 19.1 CPU minutes before and 5.2 and 9.3 after, under similar load, with every printed figure the same: the corner's figures as in the 15 ps column, band_overlap_pct 83.108 to 83.651 % over the samples and drift_room_pct 45.113 and 40.765 % at -40 and 125 °C. The testbench of commit 912c52e gave the same again (5.6 min, 10.4 CPU minutes), and `--at temp=-40 --at every_job=1` gave every figure of the former run at -40 °C (band_low_mhz 65.119, band_high_mhz 1107.7, mid_step_pct 26.027, duty_min_pct 47.537, drift_room_pct 45.113). Of the 17 runs of the sign-off, the 3 corners and the points at 125 °C at ss and -40 °C at ff still run every job, and the 8 samples and the 4 other points take 0.47 and 0.2 to 0.3 of a corner's time points, which is about 0.57 of the bench's former time points in all.

The trapezoid check first had a level shifter and divider of its own. They sat idle with grounded inputs through every band point and still took about a fifth of the circuit. The testbench now has one level shifter and one divider, whose inputs reach the ring's taps through 1 mΩ and the trapezoid sources through 1 TΩ, and the last run swaps the two values. The circuit has 744 equations instead of 953. The same 100 ns job (band 0 at the window bottom) took 6.4, 7.7 and 6.2 s against 8.6, 9.0 and 8.7 s in alternating runs at a load average of about 15 on 8 cores, with 6,675 time points each. The operating point that each transient computes first takes about 240 iterations and 0.09 s, against 5 to 6 s for a job's transient, so the operating points take 1.7 % of the analysis time of a nominal run at tt (2.9 of 172 s) and 5 % of the point at tt and -40 °C (1.7 of 34 s), where ngspice's dynamic gmin stepping fails first at every job. They stay as they are.

### Frequency window

Each job starts from an operating point in which the kick holds the ring stalled, and the regulator then settles to the running ring's load. The testbench reads each frequency in a window that opens after that settling, 35 ns into the job at ss and sooner at tt and ff (Step and opening by corner):

- The transient halts at the opening. The last period before the halt tells how far the run must go, and it halts again there, so a job runs only as long as its own periods need.
- The window holds whole periods from the first rising edge of clk_vco after the opening, at least 4 ns of them, and an even number when there is more than one, because the divider's load makes alternate periods differ by up to 0.01 %.
- A band point of a run at the corner's own temperature holds at least four periods, which gives the divider check a whole cnt_clk period. The duty is read in the last period of the window, as before.
- No job runs past 200 ns. A window bottom with under two rising edges in its window by then is taken as two periods in 165 ns, more than it has.
- Each measure starts a quarter period before the first edge that the window counts. A crossing that straddles a measure's td is misplaced by up to a time step, and a first version whose measures started at the window's opening read band 7 at mid-window at tt 0.06 % low from it.

The opening was set from runs of every job alone for 80 to 200 ns at 15 ps, in the decks that signoff writes with the testbench's circuit (extracted ring, commits a6261f3 to 1b22b71 with the working tree, which differ in other benches only). Each job's reference is its frequency over the even number of periods from 50 ns (60 ns at ss and -40 °C) to the end of the run. The table gives the largest and the mean error over the jobs of a window of at least 4 ns that opens at the time given.

| window opens at | ss, 125 °C, 40 jobs | ss, -40 °C, 16 middles and tops | tt, 27 °C, 40 jobs | ff, -40 °C, 40 jobs |
|---|---|---|---|---|
| 10 ns | 2.38 / 0.95 % | 1.15 / 0.61 % | 0.85 / 0.33 % | 0.24 / 0.086 % |
| 15 ns | 0.90 / 0.32 % | 0.36 / 0.20 % | 0.17 / 0.081 % | 0.037 / 0.013 % |
| 20 ns | 0.39 / 0.11 % | 0.12 / 0.062 % | 0.043 / 0.023 % | 0.020 / 0.005 % |
| 25 ns | 0.13 / 0.039 % | 0.043 / 0.022 % | 0.023 / 0.007 % | 0.013 / 0.005 % |
| 30 ns | 0.048 / 0.015 % | 0.019 / 0.006 % | 0.013 / 0.004 % | 0.014 / 0.005 % |
| 35 ns | 0.024 / 0.005 % | 0.008 / 0.003 % | 0.015 / 0.004 % | 0.017 / 0.005 % |
| 40 ns | 0.005 / 0.002 % | 0.006 / 0.002 % | 0.015 / 0.005 % | 0.015 / 0.005 % |

The regulator settles slowest at ss and 125 °C, by a factor of about 2.9 every 5 ns (a time constant of 4.7 ns), with the tops of bands 0 and 1 last. Once it has settled, what remains is the spread of a 4 ns window, up to about 0.015 %. The frequencies are wanted to about 0.03 %. At 30 ns the jobs at ss still read up to 0.048 % high, and at 35 ns up to 0.024 % (0.005 % on average), so the window opens at 35 ns. The window bottoms at ss and -40 °C, which only the drift jobs of the ss run reach, settle more slowly: bands 4 to 6 at 35 to 46 MHz still read 0.04 to 0.07 % low at 35 to 40 ns. Their drift room is about 90 %, which this moves by under 0.01 %, and the drift room at ss is set by a window top.

A second, slower settling showed in runs of a few microseconds. The bottom plate of an open band switch floats behind its capacitor and finds its level only through the switch's junction and channel. The kick leaves stages 1 and 4 high in the operating point, where their plates sit at 0 V, so those plates start a whole swing low. Band 7 at mid-window, where every plate floats, read 733.29 MHz from 30 ns at tt, 733.38 MHz from 100 ns and 733.73 MHz from 1.5 µs, and at ss 547.51, 547.59, 547.89 (1 µs) and 548.05 MHz (3.9 µs), still rising. With the six plates of stages 1 and 4 set to their stage output's level in the operating point, band 7 reads 734.50 MHz from 30 ns and from 200 ns alike. Against jobs started so (tt, bands 0, 3, 5 and 7 at every control voltage, 80 ns each), the testbench without the hold read band 7 0.14 to 0.18 % low, band 5 0.07 to 0.11 %, band 3 0.04 to 0.07 %, and band 0, whose switches are all closed, within 0.007 %. One level for every job (7/12 of vdd) left the window ends up to 0.05 % off. The testbench therefore holds each plate at its stage output in the operating point, by a B-source whose conductance falls to zero at 1 ps, after which the circuit is the extracted ring alone. The hold first covered the six plates of stages 1 and 4, through 1 kΩ, and now covers all fifteen through 1 MΩ (see Operating point). The hold adds no time points (6,675 for a 100 ns job with and without it) and no measurable CPU. The plate nets are named as in the extracted ring (xring.xstage1_b0). The ring's schematic names them xring.xstage1.b0, so a run with --schematic would need those names. The long runs of the table above were made with the first hold.

The testbench's figures (`signoff sim signoff/pll.toml bands --corner C --out ...`, tt with `--samples 2`, ss and ff with `--samples 0`, extracted ring, commit 1b22b71 with the working tree) against the same long runs:

| figure | tt, window / long runs | ss | ff |
|---|---|---|---|
| band_low_mhz | 92.526 / 92.526 | 65.5619 / 65.5621 | 151.302 / 151.303 |
| band_high_mhz | 1044.85 / 1044.78 | 791.915 / 791.884 | 1376.85 / 1376.68 |
| band_overlap_pct | 83.3618 / 83.351 | 82.3544 / 82.3575 | 84.0982 / 84.0856 |
| mid_fast_mhz | 734.479 / 734.511 | 548.515 / 548.513 | 993.932 / 993.763 |
| mid_slow_mhz | 252.986 / 252.985 | 184.712 / 184.710 | 374.528 / 374.530 |
| mid_span | 2.90324 / 2.90337 | 2.96957 / 2.96958 | 2.65383 / 2.65336 |
| mid_step_pct | 20.2489 / 20.2505 | 20.9463 / 20.9426 | 18.2173 / 18.1990 |
| tune_min | 3.36486 / 3.36473 | 3.45115 / 3.45112 | 2.94367 / 2.94336 |
| gain_mid_min_per_v | 1.60482 / 1.60474 | 1.76303 / 1.76312 | 1.38993 / 1.38910 |
| gain_mid_max_per_v | 2.47586 / 2.47620 | 3.09511 / 3.09506 | 2.00681 / 2.00680 |

Every frequency agrees within 0.018 %. mid_step_pct and the gains are differences of two frequencies and carry the windows' spread enlarged, so mid_step_pct at ff reads 0.1 % of itself high (0.018 of a step of 18.2 %) and gain_mid_min_per_v at ff 0.06 % high.

Every printed figure before and after, where before is the testbench with the 6 ns start and neither hold nor window (runs of commit e5626fd with the working tree, the same circuit and ring):

| figure | tt, before / after | ss, before / after | ff, before / after |
|---|---|---|---|
| band_low_mhz | 92.5734 / 92.526 | 65.6377 / 65.5619 | 151.358 / 151.302 |
| band_high_mhz | 1045.55 / 1044.85 | 794.644 / 791.915 | 1376.17 / 1376.85 |
| band_overlap_pct | 83.4144 / 83.3618 | 82.3288 / 82.3544 | 84.1276 / 84.0982 |
| mid_fast_mhz | 735.158 / 734.479 | 550.457 / 548.515 | 993.535 / 993.932 |
| mid_slow_mhz | 253.336 / 252.986 | 185.162 / 184.712 | 374.661 / 374.528 |
| mid_span | 2.90191 / 2.90324 | 2.97283 / 2.96957 | 2.65183 / 2.65383 |
| mid_step_pct | 20.111 / 20.2489 | 20.8962 / 20.9463 | 18.1684 / 18.2173 |
| tune_min | 3.37032 / 3.36486 | 3.45299 / 3.45115 | 2.94517 / 2.94367 |
| gain_mid_min_per_v | 1.60797 / 1.60482 | 1.73672 / 1.76303 | 1.38866 / 1.38993 |
| gain_mid_max_per_v | 2.48114 / 2.47586 | 3.04994 / 3.09511 | 2.00584 / 2.00681 |
| duty_min_pct | 48.6898 / 48.6909 | 48.9742 / 49.3446 | 49.2682 / 49.2673 |
| duty_max_pct | 50.6571 / 50.7451 | 50.7266 / 50.9889 | 51.3893 / 51.4822 |
| div2_ok | 1 / 1 | 1 / 1 | 1 / 1 |
| drift_room_pct | 51.9737 / 52.0317 | 47.4416 / 46.9772 | 39.1229 / 39.1429 |

| run | figure | before | after |
|---|---|---|---|
| tt, sample 1 | band_overlap_pct | 83.0983 | 83.0497 |
| tt, sample 2 | band_overlap_pct | 83.6444 | 83.5869 |
| tt, -40 °C | drift_room_pct | 45.1128 | 45.1791 |
| tt, 125 °C | drift_room_pct | 40.7648 | 40.5890 |
| ss, -40 °C | drift_room_pct | 48.6312 | 48.7670 |
| ff, 125 °C | drift_room_pct | 39.3675 | 39.2909 |

The frequencies fall by up to 0.14 % at tt (mid_slow_mhz) and 0.35 % at ss (band 7 at mid-window, from 550.457 to 548.515 MHz), and at ff the fast bands rise by up to 0.05 %, because there the plates' error outweighed the settling. The ss run's drift jobs at -40 °C now measure band 5 at the window bottom at 35.37 MHz, where the 78 ns run had given under two periods and taken 41.67 MHz. band_mid_fast_margin (550 MHz at ss) is missed by 1.5 MHz with 548.515 MHz. The duty moves because it is now read once the ring has settled.

The window leaves the time step as it was. The same decks of the corners at tt and ss rerun at 7.5 ps (the trapezoid run kept at 10 ps) give:

| figure | tt, 15 / 7.5 ps | ss, 15 / 7.5 ps |
|---|---|---|
| band_low_mhz | 92.526 / 92.528 | 65.5619 / 65.5627 |
| band_high_mhz | 1044.85 / 1046.39 | 791.915 / 792.548 |
| band_overlap_pct | 83.3618 / 83.3418 | 82.3544 / 82.3490 |
| mid_fast_mhz | 734.479 / 734.846 | 548.515 / 548.652 |
| mid_slow_mhz | 252.986 / 253.003 | 184.712 / 184.717 |
| mid_span | 2.90324 / 2.90450 | 2.96957 / 2.97022 |
| mid_step_pct | 20.2489 / 20.2572 | 20.9463 / 20.9455 |
| tune_min | 3.36486 / 3.37003 | 3.45115 / 3.45397 |
| gain_mid_min_per_v | 1.60482 / 1.60728 | 1.76303 / 1.76475 |
| gain_mid_max_per_v | 2.47586 / 2.47645 | 3.09511 / 3.09555 |
| duty_min_pct | 48.6909 / 48.6887 | 49.3446 / 49.3489 |
| duty_max_pct | 50.7451 / 50.7991 | 50.9889 / 51.0149 |
| div2_ok | 1 / 1 | 1 / 1 |
| drift_room_pct | 52.0317 / 52.0282 | 46.9772 / 47.0220 |

As with the 6 ns start, 15 ps reads the fast points low, by up to 0.15 % at tt (band 7 at the window top) and 0.08 % at ss, while the window's own spread stays under 0.02 %. band_mid_fast_margin is missed at either step (548.652 MHz at 7.5 ps). The run at tt took 313,812 time points at 7.5 ps.

Time points and CPU of a run at tt of each kind, before and after, from the decks that signoff wrote, rerun with ngspice, the same start-up file and `rusage all`, each pair side by side on an otherwise quiet machine (load average 1 to 3 on 8 cores):

| run | time points | transient iterations | CPU (user) |
|---|---|---|---|
| corner tt | 159,938 / 153,003 | 516,988 / 505,659 | 155.8 / 154.1 s |
| mismatch sample 1 | 46,800 / 46,517 | 153,000 / 154,853 | 47.2 / 49.3 s |
| temperature point -40 °C | 32,636 / 33,730 | 106,511 / 112,506 | 32.6 / 34.0 s |
| temperature point 125 °C | 49,186 / 41,454 | 157,640 / 136,353 | 45.4 / 39.9 s |

A job now ends where its window does, 40 to 80 ns in at tt, instead of at a fixed 26 to 132 ns, and the settling phase takes about 2 % more iterations a time point than the rest. Summed over the 17 runs of the sign-off (three corners, eight samples and four temperature points), from the simulated time of each run, the time points come to about 4 % fewer than before and the iterations to about 2 % fewer. The ss corner is the longest run, at about 2.4 µs of simulated time against 2.2 µs before.

### Operating point

Each job's transient starts from an operating point in which the kick (.ic v(xring.n3)=0) holds the ring stalled with stages 1 and 4 high, and clk_vco is then high. Some nodes have no path to a supply there but the leakage of off devices, and the testbench holds each at its level in the circuit through 1 MΩ, by a B-source whose conductance falls to zero at 1 ps:

| Node | Floats when | Held at |
|---|---|---|
| bottom plate of an open band switch (all fifteen) | always | its stage output |
| y of the divider | clk_vco high (every band point) | 0 V |
| qb of the divider | clk_vco low (the run from trapezoid taps) | vdd |

1 MΩ is weak against a closed switch or a conducting transistor, so it moves no driven node, and strong against leakage (y sits at 0.14 V at ff and 125 °C). y low with qb high is the divider's state after a rising clock edge and after the falling edge that follows.

The testbench first held only the plates of stages 1 and 4, through 1 kΩ. In the nominal run at ff (-40 °C) the operating points of 27 of the 40 band points then failed dynamic gmin stepping and 7 failed true gmin stepping too. Band 1 at 1.1525 V and band 2 at 1.0525 V failed source stepping as well and reached an operating point only by the transient fallback (clean-clone sign-off of commit 5f26b64). At tt, ss and ff at 125 °C every job converged by dynamic gmin stepping at the latest, and at -40 °C at tt and ss 5 to 6 jobs needed true gmin stepping, since leakage falls steeply as the circuit cools. The fallback's state was not the kicked ring. Band 1 at 1.1525 V run alone gave n3 at 80 mV instead of 0, tap_b at 0.60 V, qb at 1.11 V and the level shifter's xa at 1.90 V, after 250,084 iterations and 77 s of analysis. The 1 kΩ hold also loaded a stage output through each closed switch, so at the window bottom the stalled ring's state changed with the band (at tt, band 0 at 0.75 V, n4 sat at 0.28 V and stage 5 was high), and with it the level of clk_vco and the divider node that floated. Setting the divider's y alone brought band 1 at 1.1525 V to true gmin stepping, and holding the plates alone left the divider between levels (x, y and qb at 0.19, 0.90 and 0.38 V). With both, and every plate held through 1 kΩ, bands 1 and 3 at the window top still needed source and true gmin stepping. With the present holds every job of every run below finds its operating point directly or by dynamic gmin stepping, with the same stalled ring and divider state in every job, and a scratch deck of the 40 band points at each corner's own temperature and the 16 window ends at the other showed the same at tt, ss and ff.

The runs are `signoff sim signoff/pll.toml bands --corner C --out ...` (ff and ss with `--samples 0`, tt with `--samples 2`, each with the temperature points that the corner's rows add, extracted ring, commit 9e190d5 with the working tree) and their ff deck rerun with ngspice, the same start-up file and `rusage all`. The machine was shared (load average 5 to 7 on 8 cores), so the CPU times compare only with each other.

| run | operating points, before / after | time points | iterations | CPU (user) |
|---|---|---|---|---|
| ff, 15 ps, before | 2 by the transient fallback | 140,231 | 946,694 | 303.7 s |
| ff, 15 ps, after | none failed | 140,238 | 511,457 | 163.0 s |
| ff, 7.5 ps, after | none failed | 277,150 | 898,001 | 312.2 s |

The operating points took about 451,000 iterations of the run before and 15,900 after, so the fallback was the extra CPU at ff. A run at ff now takes fewer time points than one at tt (153,003), because its rings are faster and its windows end sooner. Its fastest point runs at 1377 MHz, 48 steps a period at 15 ps, so the step stays. The whole `signoff sim` at ff, which runs the corner, the -40 °C point (the corner's own temperature, every job again) and the 125 °C point, took 10 min 11 s of CPU before and 6 min 26 s after.

| figure | ff, before / after | ff, after at 7.5 ps | tt, before / after | ss, before / after |
|---|---|---|---|---|
| band_low_mhz | 151.302 / 151.306 | 151.306 | 92.526 / 92.5258 | 65.5619 / 65.5624 |
| band_high_mhz | 1376.85 / 1376.86 | 1380.44 | 1044.85 / 1044.86 | 791.915 / 791.911 |
| band_overlap_pct | 84.0982 / 84.0827 | 84.0305 | 83.3618 / 83.345 | 82.3544 / 82.3535 |
| mid_fast_mhz | 993.932 / 993.907 | 994.738 | 734.479 / 734.481 | 548.515 / 548.516 |
| mid_slow_mhz | 374.528 / 374.528 | 374.578 | 252.986 / 252.988 | 184.712 / 184.712 |
| mid_span | 2.65383 / 2.65376 | 2.65562 | 2.90324 / 2.90323 | 2.96957 / 2.96957 |
| mid_step_pct | 18.2173 / 18.2141 | 18.2447 | 20.2489 / 20.2523 | 20.9463 / 20.9392 |
| tune_min | 2.94367 / 2.94368 | 2.95155 | 3.36486 / 3.36489 | 3.45115 / 3.45114 |
| gain_mid_min_per_v | 1.38993 / 1.38984 | 1.39395 | 1.60482 / 1.60486 | 1.76303 / 1.76301 |
| gain_mid_max_per_v | 2.00681 / 2.00672 | 2.00778 | 2.47586 / 2.47562 | 3.09511 / 3.09519 |
| duty_min_pct | 49.2673 / 49.2673 | 49.2656 | 48.6909 / 48.6908 | 49.3446 / 49.3419 |
| duty_max_pct | 51.4822 / 51.4635 | 51.5258 | 50.7451 / 50.7501 | 50.9889 / 50.9709 |
| div2_ok | 1 / 1 | 1 | 1 / 1 | 1 / 1 |
| drift_room_pct | 39.1429 / 39.1316 | 39.1277 | 52.0317 / 52.0484 | 46.9772 / 46.9639 |

| run | figure | before | after |
|---|---|---|---|
| ff, 125 °C | drift_room_pct | 39.2909 | 39.2913 |
| tt, sample 1 | band_overlap_pct | 83.0497 | 83.0378 |
| tt, sample 2 | band_overlap_pct | 83.5869 | 83.5783 |
| tt, -40 °C | drift_room_pct | 45.1791 | 45.1982 |
| tt, 125 °C | drift_room_pct | 40.589 | 40.593 |
| ss, -40 °C | drift_room_pct | 48.767 | 48.7844 |

Before is the clean-clone sign-off of commit 5f26b64, whose testbench and circuit are those of commit 9e190d5, and `signoff sim` of that testbench gave the same figures at ff. The frequencies moved by under 0.004 %, within the spread of a 4 ns window (Frequency window), and the figures built from them (overlap, step, gains, duty and drift room) by under 0.05 %. The step moves most figures further: at ff 15 ps reads band 7 at the window top 0.26 % low against 7.5 ps (0.15 % at tt), and the other frequencies by up to 0.08 %.

### Step and opening by corner

About 70 % of a run's time points were the 35 ns of settling in every job, and most of the rest were slow band points at 15 ps. The testbench now sizes both to what each figure needs. The circuit, the extraction and the rows are unchanged.

| Setting | Corner run | Mismatch sample, temperature point |
|---|---|---|
| window opening at ss, or at a corner the title does not name | 35 ns | 30 ns for a sample's and a point's band points |
| window opening at tt | 25 ns, 30 ns for a job above 42.5 °C | 5 ns sooner for band points |
| window opening at ff | 20 ns, 25 ns for a job above 42.5 °C | 5 ns sooner for band points |
| largest step | a 180th of the next faster band's period at the same control voltage, 15 to 60 ps | a 120th |
| largest step of a drift job | from twice the same point at the run's temperature | from the band's middle, 2.5 times that at the window top |
| least periods in the window | 4 on a step over 22.5 ps | 4 on a step over 22.5 ps |

The openings follow the settling table above. At 25 ns the jobs at tt read up to 0.023 % off, and at 20 ns those at ff 0.020 %, against 0.015 % and 0.017 % at 35 ns. A sample's overlap and a point's band choice move by under 0.05 points when a frequency moves by 0.05 %, so their band points open 5 ns sooner. The bands run from 7 down, so the next faster band has always run before. The fast bands keep 15 ps. The level shifter's edges are as short in every band, so a coarse step misplaces each clk_vco crossing by a few picoseconds, and a job on a step over 1.5 times the least holds at least four periods. Each job prints its step, and `--at step_scale=0.5` halves every step (the trapezoid run's too) for a second look.

Before is the testbench of commit 1b0a687 and after the working tree of that commit, both on the extracted ring. The tt and ss figures are from `signoff sim signoff/pll.toml bands --corner C -j 2 --out ...` (tt with `--samples 2`, ss with `--samples 0`). Before at ff is the deck that signoff wrote at ff with the testbench of commit 1b0a687 put in, rerun with ngspice and the same start-up file. The tolerance was 0.03 % on frequencies and their ratios, 0.002 per volt on the gains and 0.05 points on the percentages, and every judged figure stayed within it.

| figure | tt, before / after | ss, before / after | ff, before / after |
|---|---|---|---|
| band_low_mhz | 92.5258 / 92.5154 | 65.5624 / 65.5539 | 151.306 / 151.285 |
| band_high_mhz | 1044.86 / 1044.86 | 791.911 / 791.911 | 1376.86 / 1376.59 |
| band_overlap_pct | 83.345 / 83.3716 | 82.3535 / 82.3539 | 84.0827 / 84.0845 |
| mid_fast_mhz | 734.481 / 734.524 | 548.516 / 548.516 | 993.907 / 993.69 |
| mid_slow_mhz | 252.988 / 252.975 | 184.712 / 184.696 | 374.528 / 374.53 |
| mid_span | 2.90323 / 2.90355 | 2.96957 / 2.96983 | 2.65376 / 2.65316 |
| mid_step_pct | 20.2523 / 20.2489 | 20.9392 / 20.9392 | 18.2141 / 18.1925 |
| tune_min | 3.36489 / 3.36488 | 3.45114 / 3.45114 | 2.94368 / 2.94321 |
| gain_mid_min_per_v | 1.60486 / 1.60588 | 1.76301 / 1.76301 | 1.38984 / 1.38931 |
| gain_mid_max_per_v | 2.47562 / 2.47566 | 3.09519 / 3.09527 | 2.00672 / 2.00664 |
| duty_min_pct | 48.6908 / 48.6909 | 49.3419 / 49.3365 | 49.2673 / 49.2675 |
| duty_max_pct | 50.7501 / 50.77 | 50.9709 / 50.9709 | 51.4635 / 51.4717 |
| div2_ok | 1 / 1 | 1 / 1 | 1 / 1 |
| drift_room_pct | 52.0484 / 52.0316 | 46.9639 / 46.9639 | 39.1316 / 39.131 |

| run | figure | before | after |
|---|---|---|---|
| tt, sample 1 | band_overlap_pct | 83.0378 | 83.0565 |
| tt, sample 2 | band_overlap_pct | 83.5783 | 83.5812 |
| tt, -40 °C | drift_room_pct | 45.1982 | 45.1729 |
| tt, 125 °C | drift_room_pct | 40.593 | 40.6057 |
| ss, -40 °C | drift_room_pct | 48.7844 | 48.7871 |
| ff, 125 °C | drift_room_pct | 39.2913 | 39.2991 |

Single band points moved by up to 0.055 % in frequency (band 1 at the window bottom in sample 2) and 0.12 points in duty (band 0 at the window bottom at ff, not an extreme). At half the step (`--corner tt --samples 0 --at step_scale=0.5`) the fast points move as they did between 15 and 7.5 ps before (band_high_mhz 1046.4, mid_fast_mhz 734.854), and the slow points by as little as then (band_low_mhz 92.5199, mid_slow_mhz 253.001, drift_room_pct 52.0268, 45.1738 and 40.6562 at 27, -40 and 125 °C), so the coarser slow steps add nothing that the fast points do not already carry.

The planted fault band_capacitor_weight, applied to a copy of the tree and built with `make layout`, still fails band_mid_step with the new testbench (26.51 % at tt, `signoff sim signoff/pll.toml bands --corner tt --samples 0` from the copy).

Time points and CPU of each run kind, from the decks that signoff wrote, rerun with ngspice, the same start-up file and `rusage all`. Before ran side by side with after of the first cut and after alone two at a time, at a load average of 3.6 to 4.9 and 3.0 to 3.9 on 8 cores, so the CPU times may read up to three times high and after reads slightly low against before. ngspice's own analysis time is within 0.5 s of the user time of each run.

| run | time points, before / after | CPU (user and system), before / after |
|---|---|---|
| corner tt | 153,268 / 104,468 | 190.1 / 134.0 s |
| corner ss | 165,516 / 124,789 | 203.6 / 156.9 s |
| corner ff | 140,238 / 89,437 | 173.7 / 116.1 s |
| mismatch sample 1 at tt | 47,195 / 24,157 | 54.1 / 34.5 s |
| temperature point tt, -40 °C | 33,712 / 20,563 | 39.8 / 23.7 s |
| temperature point tt, 125 °C | 40,630 / 29,887 | 48.1 / 33.9 s |
| temperature point ss, -40 °C | 34,514 / 23,840 | 40.6 / 26.0 s |
| temperature point ff, 125 °C | 33,617 / 20,685 | 42.9 / 22.3 s |

Over the sign-off's runs of this testbench (three corners, eight samples at tt, the four temperature points and the planted fault at tt) that is 1362 s before and 923 s after, 7.3 CPU minutes or 32 % less, under 8 minutes. The whole `signoff sim` at tt with two samples took 377 s before and 240 s after (user and system, ring extraction included).

## Level shifter and divider

The level shifter compares tap_a with tap_b instead of holding each tap against a trip point. Two PMOS comparators run from vdd, each with a low-Vt input pair (pfet_01v8_lvt 1/0.35 µm, chosen because the tap common mode falls to about 0.37 V at the bottom of the window) and an NMOS mirror load. One output is high when tap_a is above tap_b and the other has its inputs swapped. An edge of clk_vco therefore falls where a rising tap crosses a falling one, and the ring's own rise and fall times drop out. Both comparators lag in the same way on the same edge, so their inverted outputs are tied together by a cross-coupled inverter pair, which places each edge between a rising edge of one path and a falling edge of the other. A second stage and the output driver follow. A 20 µA branch (a pfet_01v8_lvt diode and a 60 kΩ poly resistor) biases the two 160 µA tails. No device of the level shifter is held at its trip point, so there is no static crowbar current.

The duty rows hold up to 1.2 times the corner's highest ring frequency. The bands testbench has one level shifter and one divider. For every band point their inputs reach the ring's taps through 1 mΩ, and for the last run of the deck they are switched to two trapezoids 216° apart, as wide as the window top and 30 % of a period in each edge, through 1 kΩ of poly, at 1.2 times band 7's frequency at the window top. The resistors of the side not in use are set to 1 TΩ. The duty and division of that run enter duty_min_pct, duty_max_pct and div2_ok with those of the band points. The divider is a true single-phase clock flip-flop whose inverted output is fed back to its data input, followed by an inverter.

## Attempts on the ring gain

The plan asks for a mid-window gain of 0.8 to 1.2 per volt (rows ring_gain_low and ring_gain_high). A narrower spread of the gain over the bands widens the loop's margin.

| # | Change | Gain at mid-window | Band 7 at mid-window, ss | Run |
|---|---|---|---|---|
| 1 | first cut: 28/14 µm, 0.7 kΩ resistors, caps 27/54/108 fF, switches 0.25 µm long, binary widths | 1.23 to 1.74 at tt | 449 MHz at 0.9975 V, under 465 | bands at tt (full); a copy with bands 0, 6 and 7 at ss, 1.35 to 1.84 |
| 2 | this design before switch 2 was split into two fingers (24/12 µm four fingers, 0.15/0.3 kΩ, caps 32/64/128 fF, switches 0.3 µm long at 1 : 1.8 : 3.2, floorplan loads) | 1.53 to 2.59 at tt, 1.69 to 3.20 at ss, 1.31 to 2.08 at ff | 589 MHz | bands at tt, ss, ff (full) |
| 3 | band switches of nfet_01v8_lvt driven from vreg, so that they harden as vreg rises and cancel the capacitors' softening | 1.56 to 1.82 at ss over bands 0, 6 and 7 | 596 MHz | the copy with bands 0, 6 and 7 (ss) and one with every band at mid-window (tt, ff) |

Attempt 3 narrowed the spread but not the level, and at ss the switches were nearly off at the window bottom, where band 0 ran at 194 MHz against 210 MHz at mid-window and band 6 nearly at band 7's frequency. The tuning curve then has a flat stretch near the bottom whose monotonic rise was not shown, so attempt 2 stands. Across ten resistor and width variants (the copy with bands 0, 6 and 7, ss, some without the floorplan loads), every ring that reached 550 MHz at ss on band 7 had a gain of 1.6 to 1.9 per volt on that band, because the resistors can only lower the gain by the share of the delay that they add. The slow bands add the softening of their capacitors with frequency on top. ring_gain_high therefore stays unmet with its best figure of 2.59 per volt at tt (attempt 2; 1.74 in attempt 1 failed the speed row at ss), and the loop is derived from the measured gains. ring_gain_low is met at every corner.

## Design failures

- The first step by band (a 180th of the next band's period, up to 60 ps) kept a single period in the window of a slow band point in a sample or a temperature point, and the coarse step misplaced its clk_vco crossings. Band 0 at mid-window at ss and -40 °C read 0.12 % low at 38 ps, and band 1 at the window bottom of a tt sample 0.10 % low at 48 ps (bands, extracted, working tree of commit 1b0a687). A job on a step over 22.5 ps now holds at least four periods, and the same points read 0.005 % and 0.038 % off.
- The bands testbench averaged each period from the first edge after 6 ns, while the regulator was still settling from the stalled ring of the operating point (time constant 4.7 ns at ss and 125 °C), so the frequencies read high by the tail of that settling. Band 7 at mid-window at ss read 550.46 MHz, over the 550 MHz of band_mid_fast_margin, against 547.51 MHz from 30 ns on in the same deck, 0.54 % high (bands, ss, extracted, commit e5626fd with the working tree). The window now opens at 35 ns, where the slowest corner has settled to 0.024 %, and holds whole periods over at least 4 ns (Frequency window).
- The kick left the outputs of stages 1 and 4 high in the operating point while the floating bottom plates of their open band switches sat at 0 V. Those plates started a whole swing low and recovered over microseconds, so band 7 read 0.17 % low at 30 ns and was still 0.1 % low after 1.5 µs (bands, tt and ss, extracted, single jobs up to 4 µs, commits a6261f3 to 1b22b71 with the working tree). With both corrected band 7 at mid-window at ss runs at 548.5 MHz, 1.5 MHz short of band_mid_fast_margin. Every plate is now held at its stage output in the operating point and let go at 1 ps.
- A ring of plain low-Vt inverters (ring alone on an ideal supply, tt, schematic) had a gain of about 1.9 per volt between 1.05 and 1.35 V and about 2.6 per volt below, because the nfet_01v8_lvt at 0.15 µm sits near 0.55 V threshold. Series poly resistors in each stage brought the gain at mid-window down.
- Band switch drivers on vreg with standard switches lowered the mid-window gain of the capacitor-loaded bands to 0.6 to 1.0 per volt (ring alone, tt, schematic), but at 0.75 V the switches were nearly off and band 0 ran faster than at 1.05 V. The tuning curve was not monotonic, so the drivers went back to vdd.
- Binary switch widths at 0.15 µm length gave band steps up to 25 % at tt (ring alone, schematic). Narrow 0.25 µm switches brought the largest step to 20 %.
- With the control window as a fraction of vdd, the first cut's band 7 gave 449 MHz at ss mid-window (0.9975 V), under 465 MHz before any extraction margin. A narrower PMOS, shorter resistors and four-finger drain areas raised it to 596 MHz (the copy with bands 0, 6 and 7, ss).
- That faster ring, with the first cut's 3.7 µm capacitors and 0.25 µm switches, gave 439 MHz for band 0 at ff mid-window, over the 427 MHz row. Larger capacitors (4 µm) behind longer, softer switches widened the span to 2.63 at ff while keeping the steps at tt under 21 %.
- Softer switches in binary widths gave a 22 to 24 % step between bands 3 and 4 at tt, because bit 2's wide switch stayed harder than bits 0 and 1. Bits 1 and 2 at 1.8 and 3.2 times bit 0 brought the largest step to 20.3 %.
- The level shifter at 1.2 times the top band gave 47.6 % duty at 1.34 GHz (tt) and no clean clock at 1.78 GHz (ff) with the 10 µA bias. A 20 µA bias made ff work at 1.8 GHz but moved the duty down by about 2 %, which a wider xmn2b (2.6 µm) restores.
- With xmn2b at 3 µm the duty reached 52.3 % at about 1 GHz on the ring at ff mid-window (bands, ff, schematic), while the trapezoid taps gave 49.9 %. The ring's taps are less symmetric than the trapezoids, so the width was set from the ring-driven points.
- The first drift testbench let the -40 °C points at ss into the duty and divider figures. Their slow, short runs read a 47.9 % duty and a divider with under one period. Duty and division are now judged at the run's own temperature only.
- The divider check counted cnt_clk periods from the ring's first period, which is short while the ring settles, and asked for one cnt_clk edge more than the window held (bands, ss, band 6 at 0.7125 V, schematic). It now counts whole cnt_clk periods with the mean clk_vco period, and the window bottom runs 2.5 times as long as the middle.
- The divider check first asked for cnt_clk within 0.5 % of half of clk_vco (bands, tt, schematic) and failed, although the divider divided by two everywhere. Over windows of one to three divider periods the ring is still settling, so the check allows 5 %, far below the third that a wrong ratio would give.
- The clk_vco duty cycle of the first, capacitively coupled level shifter was 42 to 48 % at tt. The tap comparators replaced it.
- Regulator noise read 17.4 nV/√Hz at 1 MHz (regulator, tt, schematic) with a 60 µA tail, 12 nV/√Hz of it from the 9.3 kΩ resistor that fed vctrl in the testbench. The tail is now 100 µA and the testbench feeds the closed-loop regulators through 0.5 kΩ.
- At ss the regulator's dropout was 0.316 V (regulator, ss, schematic), over the 0.3 V row. A 100 µm pass device made it 0.343 V, so the limit is the OTA output, which cannot pull the pass gate below the tail node (about vctrl minus 0.45 V).
- The regulator testbench's transient stopped on a too-small time step (regulator, tt, schematic) because the 1 MH and 1 F loop-break elements of the open-loop regulators stayed in the circuit. They are now shorted before the transient.
- The first cut's dummy load on ya had its PMOS drain on vss and its NMOS drain on vdd, so one of the two always conducted and the level shifter drew 1.75 mA. The dummy is now a pair of gate loads whose drains sit on their own rails.
- pfet_01v8_lvt has no model below 0.35 µm length, so a 0.15 µm input pair stopped the netlist. The input pair is 0.35 µm long.
- Minimum-size inverters, cross-coupled pair and mirrors gave 48.2 to 57.3 % duty with mismatch (bands, tt, 8 samples, schematic). Doubling their length and width and raising the tails brought eight samples to 49.3 to 52.5 %.
- A scratch deck run without the start-up file that signoff gives ngspice (`set ngbehavior=hsa`) drew a much smaller mismatch and read 50.4 % where the testbench read 54.7 % (seed 5, tt, band 4 at 1.05 V). Scratch decks must use the same start-up file.
- The poly bar that joins the four nfet_01v8_lvt fingers ended at the outer fingers, so its end contacts (0.17 µm on 0.15 µm fingers) overhung the poly (Magic, licon.1 and licon.8). The bar now runs 0.08 µm past its end contacts.
- The three band switches of a stage had nsdm of their own, 0.27 µm apart against the 0.38 µm of nsdm.1 (KLayout deck). One nsdm now covers all three.
- The n5 return first ran under the vreg strap and coupled 11.7 fF to vreg (`signoff extract`, capacitance only). Below the strap, over the n-well, it couples 8.7 fF.
- Met4 over the whole area of each top plate, as Magic's device generator draws it, counted 1.9, 3.5 and 5.8 fF between a stage output and its bottom plates (`signoff extract`), so a stage output carried 22.1 fF. A met4 strip with two rows of via3 along the plates' lower edge brought it to 13.9 fF.
- With the met4 cut down to that strip, the tap_a and tap_b labels lay on no metal and the match found both ports open. The labels now sit on the strip.
- The first drawing ran ring_fast at 959.3 MHz at tt, 0.863 of the schematic with the estimated loads (`signoff run signoff/ring.toml`). Its band switches sat in the NMOS row about 16 µm below their plates, so each bottom plate carried 4.2 to 4.6 fF besides its own output, and the output lanes crossed the n-well and ran beside the switch buses, which made 13.9 fF on each output and 24.6 fF on n5 (`signoff extract signoff/ring.toml ring`). The switches now stand at the edges of their plates, the PMOS row lies below the NMOS so that the resistors face the capacitors, the tile is 11 µm wide with c2 above c0 and c1, and the drains leave on met2 bars over their own devices. The bottom plates now carry 1.5 to 2.8 fF besides their outputs, each output 9.5 fF and n5 14.3 fF, and ring_fast runs at 1043.1 MHz, 0.939.
- A met4 strip that began 0.06 µm before its first via3 failed m4.3 (0.065 µm enclosure, KLayout deck). Every met4 strip now encloses its via3 by at least 0.065 µm.
- The met3 pads of the via stacks at both ends of the n5 return, 0.45 × 0.4 and 0.5 × 0.4 µm, failed m3.6 (0.24 µm², both decks). They are now 0.55 and 0.6 µm tall.
- With the riser to c2 moved to the middle of c1, the met4 strip from c0 ended at the riser and left the output lane unconnected, so netgen found tap_a, tap_b, n3, n4 and n5 without their top plates. The strip now runs on to the lane. An earlier version failed in the same way when 0.89 µm source strips moved the lane and the tap labels past the end of the strip.
- Moving the PMOS gate bar 0.1 µm further from the diffusion brought its li within 0.17 µm of the li landing of the n5 return in stage 1 (li.3, both decks) and gained 0.1 MHz. The bar stays 0.22 µm above the diffusion.
- Two jobs of the nominal run at ff (-40 °C), band 1 at 1.1525 V and band 2 at 1.0525 V, found their operating point only by ngspice's transient fallback after gmin and source stepping had failed (clean-clone sign-off of commit 5f26b64, extracted ring). A dynamic node of the divider and the bottom plates of the open band switches of stages 2, 3 and 5 had no path to a supply but the leakage of off devices, which is tiny at -40 °C, so the solver had nothing to settle them to. Every such node is now held at its level in the operating point (see Operating point).
