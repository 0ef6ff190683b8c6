*-------------------------------------------------------------------------------
* setting.inc   Bandwidth setting pins through 50 ohm
*-------------------------------------------------------------------------------
* The deck sets bw1, bw0 (0 or 1) and vdd.
vbw1  bw1_s 0 {bw1*vdd}
vbw0  bw0_s 0 {bw0*vdd}
rbw1  bw1_s bw1 50
rbw0  bw0_s bw0 50
