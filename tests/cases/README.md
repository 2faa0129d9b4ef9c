Test inputs written by the project for the measurement tests.

- ac_rc.txt: a first-order RC lowpass (R = 1 kOhm, C = 1 nF, fc = 159.155 kHz) in the
  layout ngspice's wrdata gives with wr_singlescale and wr_vecnames; magnitude and phase
  computed from H = 1/(1 + j f/fc), written to 9 digits.
- ac_garbled.txt: the same layout with a damaged number (must fail).
- ac_short_row.txt: a row with a missing column (must fail).
