*-------------------------------------------------------------------------------
* lo.inc   Quadrature LO sources through 50 ohm
*-------------------------------------------------------------------------------
* lo_i in phase with the excitation, lo_q lagging it by 90 degrees. The deck
* sets vlo, alo and freq.
vlip  lip_s 0 sin({vlo} {alo} {freq} 0 0 90)
vlin  lin_s 0 sin({vlo} {alo} {freq} 0 0 270)
vlqp  lqp_s 0 sin({vlo} {alo} {freq} 0 0 0)
vlqn  lqn_s 0 sin({vlo} {alo} {freq} 0 0 180)
rlip  lip_s lo_i_p 50
rlin  lin_s lo_i_n 50
rlqp  lqp_s lo_q_p 50
rlqn  lqn_s lo_q_n 50
