# Driver slice: PRBS7 eye at the pad, against the kit's output pads (issue 18)

Bench: `python -m bench.driver_eye` (bench/driver_eye.py; its docstring holds the method), one
ngspice run per subject, corner and rate, the tables below collected from the stored runs with
`python -m bench.driver_eye --collect reports/driver.md`. Stimulus and analysis are bench/eye.py's
as they are (tests/cases/prbs7.txt, two PRBS7 periods for ours and one for the kit pads, kit
inverter drivers, eye height/width at mid-rail +- 5 % of the supply, DDJ, DCD).

Subjects, all into the same load: a bond pad (34 fF: 80 x 80 um TopMetal2 from sg13g2_tech.lef's
CPERSQDIST and EDGECAPACITANCE, the size of the kit's bondpad placeholder model) and 50 ohm to the
pad's mid-rail:

* `drv`: an extracted flintmux_sermux_2 serialises the stream; its Y drives DIN of the extracted
  flintmux_drvslice_1 with the impedance table's 50 ohm code (legs on); PAD also carries the kit's
  sg13g2_IOPadAnalog (schematic netlist: its clamps and diodes, the pad the slice sits beside).
* `drvonly`: the same driver and pad with DIN from the full-rate stream through kit inv_2 + inv_4
  (no serialiser): what the driver itself can do.
* `kit16`, `kit30`: the kit's sg13g2_IOPadOut16mA / _30mA (schematic netlists from the kit), c2p
  driven by the same extracted flintmux_sermux_2, their own pad ring IOVDD = 3.3 V (their
  typ_1p2V_3p3V_25C corner; slow: IOVDD 3.3 V with the slow core corner), 50 ohm to IOVDD/2.
  Two edits to the copied kit netlist, stated in bench/driver_eye.py: the substrate node `sub!`
  is ground, and the clamp gates' 0.3 um2 antenna diodes (XDGATE, not on the pad) are left out
  (ngspice stopped at their internal node at every first pad edge).

Energy per bit: the charge drawn from the subject's own supplies over the measured bits times
their voltages (ours: the slice's VDD; the kit pads: VDD + IOVDD), the termination's current
included (it flows from the driver's supply while PAD is high).

## Findings

* **Rate.** Serialiser + driver + pad (`drv`): 4 Gb/s at typ (eye 0.80 UI, 771 mV, DDJ 38 ps,
  DCD r/f -31 ps) and 2 Gb/s at slow (0.88 UI); the goals (>= 8 Gb/s typ, >= 5 Gb/s slow) are not
  met (reports/unmet.toml). The driver alone (`drvonly`) reaches 5 Gb/s typ (0.78 UI) and 3 Gb/s
  slow, and flintmux_sermux_2 alone reaches 5 / 3 Gb/s (reports/eye.md): each of the two eats the
  other's margin, so the chain opens one step lower. Leaving the kit's IOPadAnalog off PAD moves
  the driver's 6 Gb/s eye from 0.41 to 0.47 UI only, so the pad's clamps are not the limit; the
  driver's own limit is its data node DN, the gates of all eight legs' data devices (80 fingers
  of 1.42 um and 80 of 3.10 um, about 370 um of gate) behind a three-inverter pre-driver: DN's
  edges are ~76 ps typ at schematic level (reports/driver_sizing.md), and at 10 Gb/s an isolated
  one never appears at PAD. The cures, in order of what they buy: per-leg
  NAND/NOR pre-drivers (DN then sees the small logic gates, not the output devices), a wider
  last pre-driver stage (2-8-32: ~14 ps on DN), and the series-rppd legs of the sizing study
  (twice the stack width: they would make DN slower still unless the pre-drivers move into the legs).
* **Against the kit pads.** sg13g2_IOPadOut16mA and _30mA, driven by the same extracted serialiser
  into the same load, open to 0.4 Gb/s at typ (0.84 / 0.86 UI) and 0.4 / 0.2 Gb/s at slow: ours
  is 10x faster at typ and 5-10x at slow. Their DDJ is 130-190 ps and their rise/fall DCD
  -230 to -350 ps at typ, up to 0.4 Gb/s (they drive PAD through a level shifter to 3.3 V and hv
  clamp devices; which part costs what was not separated here).
* **Energy per bit**, at each subject's best rate (the driver's supplies, termination current
  included): ours 1.42 pJ/bit at 4 Gb/s typ (5.7 mW), kit16 46 pJ/bit and kit30 74 pJ/bit at
  0.4 Gb/s typ (18.6 / 29.5 mW: a 3.3 V swing into 50 ohm to 1.65 V). Most of ours is the
  termination's current while PAD is high, so it scales as 1/rate: ~14 pJ/bit at 0.4 Gb/s,
  still 3x below kit16 at that rate, on a 0.78 V eye against the kit pad's 1.2 V.
* **Levels.** Our eye height (771 mV typ) exceeds a linear 50 ohm source's 600 mV because the
  MOS-only legs' chord resistance is below their slope resistance (reports/driver_impedance.toml,
  datasheet), the same nonlinearity that keeps the impedance at the operating point off 50 ohm.

<!-- tables: python -m bench.driver_eye -->

Legs on per corner (the impedance table's 50 ohm code): typ 5, slow 8; bond pad 34 fF, 50 ohm to the pad's mid-rail.

| subject | corner | Gb/s | UI ps | eye H mV | eye W UI | DDJ ps | DCD r/f ps | DCD slot ps | fJ/bit | bit errors |
|---|---|---|---|---|---|---|---|---|---|---|
| drv code 5 | typ | 3 | 333 | 779 | 0.89 | 23.5 | -29.2 | +8.8 | 1807 | 0 |
| drv code 5 | typ | 4 | 250 | 771 | 0.80 | 38.1 | -30.7 | +11.0 | 1421 | 0 |
| drv code 5 | typ | 5 | 200 | 383 | 0.22 | 131.3 | -55.5 | +26.9 | 1102 | 0 |
| drv code 5 | typ | 6 | 167 | -784 | 0.00 | - | - | - | 876 | 105 (eye shut) |
| drv code 5 | typ | 8 | 125 | -799 | 0.00 | - | - | - | 596 | 70 (eye shut) |
| drv code 8 | slow | 2 | 500 | 716 | 0.88 | 41.8 | -54.2 | +11.5 | 2033 | 0 |
| drv code 8 | slow | 3 | 333 | 620 | 0.53 | 135.1 | -85.0 | +22.0 | 1340 | 0 |
| drv code 8 | slow | 4 | 250 | -719 | 0.00 | - | - | - | 984 | 126 (eye shut) |
| drv code 8 | slow | 5 | 200 | -722 | 0.00 | - | - | - | 717 | 76 (eye shut) |
| drvonly code 5 | typ | 4 | 250 | 774 | 0.91 | 10.5 | -6.7 | +0.1 | 1450 | 0 |
| drvonly code 5 | typ | 5 | 200 | 750 | 0.78 | 29.0 | -7.1 | +0.3 | 1201 | 0 |
| drvonly code 5 | typ | 6 | 167 | 359 | 0.41 | 78.3 | -7.3 | +0.7 | 987 | 0 |
| drvonly code 5 | typ | 8 | 125 | -740 | 0.00 | - | - | - | 727 | 74 (eye shut) |
| drvonly code 5 | typ | 10 | 100 | -782 | 0.00 | - | - | - | 577 | 82 (eye shut) |
| drvonly code 5 no IOPadAnalog | typ | 6 | 167 | 419 | 0.47 | 73.3 | -6.7 | +0.7 | 971 | 0 |
| drvonly code 8 | slow | 3 | 333 | 708 | 0.84 | 36.5 | -23.2 | +0.2 | 1423 | 0 |
| drvonly code 8 | slow | 4 | 250 | 116 | 0.00 | 194.2 | -45.8 | +1.2 | 1020 | 0 |
| drvonly code 8 | slow | 5 | 200 | -666 | 0.00 | - | - | - | 842 | 70 (eye shut) |
| drvonly code 8 | slow | 6 | 167 | -715 | 0.00 | - | - | - | 699 | 78 (eye shut) |
| kit16 | typ | 0.1 | 10000 | 1209 | 0.97 | 193.0 | -352.9 | -87.7 | 191820 | 0 |
| kit16 | typ | 0.2 | 5000 | 1209 | 0.92 | 181.1 | -325.8 | -77.1 | 94882 | 0 |
| kit16 | typ | 0.4 | 2500 | 1208 | 0.84 | 168.5 | -310.3 | -76.3 | 46477 | 0 |
| kit16 | typ | 0.8 | 1250 | 1069 | 0.62 | 262.9 | -359.8 | -144.0 | 21657 | 0 |
| kit16 | slow | 0.1 | 10000 | 891 | 0.97 | 34.6 | -13.8 | +18.1 | 144219 | 0 |
| kit16 | slow | 0.2 | 5000 | 891 | 0.92 | 48.1 | +78.4 | +33.0 | 71876 | 0 |
| kit16 | slow | 0.4 | 2500 | 870 | 0.78 | 177.2 | +144.4 | +23.6 | 36122 | 0 |
| kit16 | slow | 0.8 | 1250 | -833 | 0.00 | - | - | - | 17805 | 43 (eye shut) |
| kit30 | typ | 0.1 | 10000 | 1835 | 0.97 | 131.7 | -230.6 | -50.1 | 294248 | 0 |
| kit30 | typ | 0.2 | 5000 | 1835 | 0.94 | 129.5 | -223.3 | -46.2 | 147452 | 0 |
| kit30 | typ | 0.4 | 2500 | 1801 | 0.86 | 165.5 | -224.5 | -71.7 | 73811 | 0 |
| kit30 | typ | 0.8 | 1250 | 976 | 0.44 | 522.6 | -340.0 | -272.6 | 35023 | 0 |
| kit30 | slow | 0.1 | 10000 | 1452 | 0.97 | 96.6 | +150.0 | +67.1 | 235308 | 0 |
| kit30 | slow | 0.2 | 5000 | 1448 | 0.91 | 152.1 | +258.9 | +83.5 | 118677 | 0 |
| kit30 | slow | 0.4 | 2500 | 1148 | 0.69 | 518.5 | +322.8 | -35.5 | 59521 | 0 |
| kit30 | slow | 0.8 | 1250 | -1408 | 0.00 | - | - | - | 29221 | 43 (eye shut) |

| subject | corner | max rate (eye width > 0.7 UI, all lower rates open) |
|---|---|---|
| drv code 5 | typ | 4 Gb/s |
| drv code 8 | slow | 2 Gb/s |
| drvonly code 5 no IOPadAnalog | typ | below 6 Gb/s |
| drvonly code 5 | typ | 5 Gb/s |
| drvonly code 8 | slow | 3 Gb/s |
| kit16 | slow | 0.4 Gb/s |
| kit16 | typ | 0.4 Gb/s |
| kit30 | slow | 0.2 Gb/s |
| kit30 | typ | 0.4 Gb/s |

<!-- end of tables -->
