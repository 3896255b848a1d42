// Req of the pair on the Vc grid, typed out by model/req_table.tcl
parameter real req_00 = 71031.9 from (0:inf); // Ohm, Vc = 0.0 V
parameter real req_01 = 72941.4 from (0:inf); // Ohm, Vc = 0.1 V
parameter real req_02 = 75055.7 from (0:inf); // Ohm, Vc = 0.2 V
parameter real req_03 = 77366.4 from (0:inf); // Ohm, Vc = 0.3 V
parameter real req_04 = 79901.8 from (0:inf); // Ohm, Vc = 0.4 V
parameter real req_05 = 82695.6 from (0:inf); // Ohm, Vc = 0.5 V
parameter real req_06 = 85788.6 from (0:inf); // Ohm, Vc = 0.6 V
parameter real req_07 = 89230.6 from (0:inf); // Ohm, Vc = 0.7 V
parameter real req_08 = 93082.6 from (0:inf); // Ohm, Vc = 0.8 V
parameter real req_09 = 97420.5 from (0:inf); // Ohm, Vc = 0.9 V
parameter real req_10 = 102339 from (0:inf); // Ohm, Vc = 1.0 V
parameter real req_11 = 107960 from (0:inf); // Ohm, Vc = 1.1 V
parameter real req_12 = 114574 from (0:inf); // Ohm, Vc = 1.2 V
parameter real req_13 = 122132 from (0:inf); // Ohm, Vc = 1.3 V
parameter real req_14 = 131018 from (0:inf); // Ohm, Vc = 1.4 V
parameter real req_15 = 141588 from (0:inf); // Ohm, Vc = 1.5 V
parameter real req_16 = 154319 from (0:inf); // Ohm, Vc = 1.6 V
parameter real req_17 = 169852 from (0:inf); // Ohm, Vc = 1.7 V
parameter real req_18 = 189028 from (0:inf); // Ohm, Vc = 1.8 V
parameter real req_19 = 212795 from (0:inf); // Ohm, Vc = 1.9 V
parameter real req_20 = 242029 from (0:inf); // Ohm, Vc = 2.0 V
parameter real req_21 = 274830 from (0:inf); // Ohm, Vc = 2.1 V
parameter real req_22 = 302256 from (0:inf); // Ohm, Vc = 2.2 V
parameter real req_23 = 314207 from (0:inf); // Ohm, Vc = 2.3 V
parameter real req_24 = 316319 from (0:inf); // Ohm, Vc = 2.4 V
parameter real req_25 = 316499 from (0:inf); // Ohm, Vc = 2.5 V
parameter real req_26 = 316741 from (0:inf); // Ohm, Vc = 2.6 V
parameter real req_27 = 316516 from (0:inf); // Ohm, Vc = 2.7 V
parameter real req_28 = 316515 from (0:inf); // Ohm, Vc = 2.8 V
parameter real req_29 = 316514 from (0:inf); // Ohm, Vc = 2.9 V
parameter real req_30 = 316514 from (0:inf); // Ohm, Vc = 3.0 V
parameter real req_31 = 316514 from (0:inf); // Ohm, Vc = 3.1 V
parameter real req_32 = 316514 from (0:inf); // Ohm, Vc = 3.2 V
parameter real req_33 = 316514 from (0:inf); // Ohm, Vc = 3.3 V
parameter real req_34 = 316514 from (0:inf); // Ohm, Vc = 3.4 V
parameter real req_35 = 316514 from (0:inf); // Ohm, Vc = 3.5 V
parameter real req_36 = 316514 from (0:inf); // Ohm, Vc = 3.6 V
