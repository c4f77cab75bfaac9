# CTLE: tails at the edge of saturation with slow devices and low resistors

With ss devices at 0.665 V and 100 C and R and C at 0.85, the CTLE tails kept only 1 mV of drain-source voltage over the model's vdssat (`signoff sim build/crossed.toml ctle --corner ss_rc_low`, the ctle deck's tail_margin_mv). The supply share of the bias raises the tail current as the resistors fall, the slow pair then needs more gate-source voltage, and the input common mode at 9/14 of vdd left the sources too little room. The tail's output conductance rose to 0.24 mS there, 1.6 times its value at ss, and shunted part of the degeneration.
We raised the rx_term divider to 0.69 of vdd (6.5 and 14.5 kohm, the same 21 kohm and divider current). The smallest tail margin is now 27 mV at that crossing and 48 mV at ss, and the input pair keeps at least 106 mV over saturation at every corner and crossing (fast devices at 100 C and 0.665 V).
