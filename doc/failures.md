# Design failures

Each failure met while building Cantrim: what failed, its cause, its fix. Figures come from
schematic simulation unless a line says otherwise.

## Bias and DACs

- **Mirror copies 15 to 20 % high.** A plain L = 8 um NMOS 1:1 copy gave 0.341 uA for 0.287 uA;
  a self-cascode with a short (0.5 um) upper device was still 15 % high. Cause: at these low
  currents the kit's lv devices change their current strongly with drain voltage, even at long
  L (about 20 % from VDS 0.26 to 0.83 V). Fix: self-cascode pairs in every mirror of `bias` and
  `idac6`, the upper device long (L >= 1 um PMOS, 4 um NMOS) and about 16 x the lower's W/L:
  copies hold within 1 % from 0.2 to 1.2 V (bias_currents.sp, tt, ss_cold, ff_hot).
- **Width-scaled ratios wrong by up to 4 x.** A 40 um single-finger PMOS carried 1.16 uA where a
  10 um finger carried 3.0 uA at the same bias, so the gyrator tails came out at I_F/4. Cause:
  the model's current per um depends on the finger width. Fix: ratios by finger count of one
  finger per mirror family; fractions by finger length at L >= 4 um.
- **Fractions by 1/L alone 3 to 8 % off** (+3.9 % on the 0.1 uA finger, +7.8 % on the q copy).
  Fix: those lengths set by simulation (5.9 um), and the q copy a pure finger ratio of 1/7.

## Simulation time of the trim run

- **The whole-circuit transient ran at 16 us of circuit time in 90 s** (tt, first cut): the
  390 us trim would have taken about 37 CPU minutes against the plan's 12. Cause: about 1,050
  MOSFETs at about 4 us of model evaluation each per Newton iteration (measured on a 200-device
  deck: 4.3 us), 81 repeated DAC units per DAC among them, and reltol 1e-4. Fix: each DAC
  segment is one device of 8 (4, 2, 1) unit fingers with one switch of as many fingers (786
  MOSFETs in cantrim_core); the trim transient runs at reltol 1e-3 with a 20 ns maximum step.
  The first 10 us then took 4,846 iterations against 13,633 (tt).
