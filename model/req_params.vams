// Req and square term of the pair on the Vc grid, typed out by model/req_table.tcl
parameter real req_00 = 71824.4 from (0:inf); // Ohm, Vc = 0.0 V
parameter real req_01 = 73723.2 from (0:inf); // Ohm, Vc = 0.1 V
parameter real req_02 = 75822.8 from (0:inf); // Ohm, Vc = 0.2 V
parameter real req_03 = 78114.8 from (0:inf); // Ohm, Vc = 0.3 V
parameter real req_04 = 80626.3 from (0:inf); // Ohm, Vc = 0.4 V
parameter real req_05 = 83390 from (0:inf); // Ohm, Vc = 0.5 V
parameter real req_06 = 86445.2 from (0:inf); // Ohm, Vc = 0.6 V
parameter real req_07 = 89839.9 from (0:inf); // Ohm, Vc = 0.7 V
parameter real req_08 = 93633 from (0:inf); // Ohm, Vc = 0.8 V
parameter real req_09 = 97897.6 from (0:inf); // Ohm, Vc = 0.9 V
parameter real req_10 = 102725 from (0:inf); // Ohm, Vc = 1.0 V
parameter real req_11 = 108233 from (0:inf); // Ohm, Vc = 1.1 V
parameter real req_12 = 114707 from (0:inf); // Ohm, Vc = 1.2 V
parameter real req_13 = 122096 from (0:inf); // Ohm, Vc = 1.3 V
parameter real req_14 = 130780 from (0:inf); // Ohm, Vc = 1.4 V
parameter real req_15 = 141118 from (0:inf); // Ohm, Vc = 1.5 V
parameter real req_16 = 153606 from (0:inf); // Ohm, Vc = 1.6 V
parameter real req_17 = 168952 from (0:inf); // Ohm, Vc = 1.7 V
parameter real req_18 = 188185 from (0:inf); // Ohm, Vc = 1.8 V
parameter real req_19 = 212865 from (0:inf); // Ohm, Vc = 1.9 V
parameter real req_20 = 245231 from (0:inf); // Ohm, Vc = 2.0 V
parameter real req_21 = 289632 from (0:inf); // Ohm, Vc = 2.1 V
parameter real req_22 = 351487 from (0:inf); // Ohm, Vc = 2.2 V
parameter real req_23 = 427219 from (0:inf); // Ohm, Vc = 2.3 V
parameter real req_24 = 475023 from (0:inf); // Ohm, Vc = 2.4 V
parameter real req_25 = 484473 from (0:inf); // Ohm, Vc = 2.5 V
parameter real req_26 = 485194 from (0:inf); // Ohm, Vc = 2.6 V
parameter real req_27 = 485547 from (0:inf); // Ohm, Vc = 2.7 V
parameter real req_28 = 485439 from (0:inf); // Ohm, Vc = 2.8 V
parameter real req_29 = 485429 from (0:inf); // Ohm, Vc = 2.9 V
parameter real req_30 = 485429 from (0:inf); // Ohm, Vc = 3.0 V
parameter real req_31 = 485429 from (0:inf); // Ohm, Vc = 3.1 V
parameter real req_32 = 485429 from (0:inf); // Ohm, Vc = 3.2 V
parameter real req_33 = 485429 from (0:inf); // Ohm, Vc = 3.3 V
parameter real req_34 = 485429 from (0:inf); // Ohm, Vc = 3.4 V
parameter real req_35 = 485429 from (0:inf); // Ohm, Vc = 3.5 V
parameter real req_36 = 485429 from (0:inf); // Ohm, Vc = 3.6 V
parameter real sq_00 = 0.0897664; // 1/V, Vc = 0.0 V
parameter real sq_01 = 0.0874358; // 1/V, Vc = 0.1 V
parameter real sq_02 = 0.0848245; // 1/V, Vc = 0.2 V
parameter real sq_03 = 0.0819742; // 1/V, Vc = 0.3 V
parameter real sq_04 = 0.0788563; // 1/V, Vc = 0.4 V
parameter real sq_05 = 0.0754423; // 1/V, Vc = 0.5 V
parameter real sq_06 = 0.0716954; // 1/V, Vc = 0.6 V
parameter real sq_07 = 0.0675798; // 1/V, Vc = 0.7 V
parameter real sq_08 = 0.0630542; // 1/V, Vc = 0.8 V
parameter real sq_09 = 0.0580761; // 1/V, Vc = 0.9 V
parameter real sq_10 = 0.0526077; // 1/V, Vc = 1.0 V
parameter real sq_11 = 0.0466171; // 1/V, Vc = 1.1 V
parameter real sq_12 = 0.0400826; // 1/V, Vc = 1.2 V
parameter real sq_13 = 0.0331579; // 1/V, Vc = 1.3 V
parameter real sq_14 = 0.0259372; // 1/V, Vc = 1.4 V
parameter real sq_15 = 0.0187947; // 1/V, Vc = 1.5 V
parameter real sq_16 = 0.0125445; // 1/V, Vc = 1.6 V
parameter real sq_17 = 0.00893346; // 1/V, Vc = 1.7 V
parameter real sq_18 = 0.0118289; // 1/V, Vc = 1.8 V
parameter real sq_19 = 0.031625; // 1/V, Vc = 1.9 V
parameter real sq_20 = 0.0859372; // 1/V, Vc = 2.0 V
parameter real sq_21 = 0.258465; // 1/V, Vc = 2.1 V
parameter real sq_22 = 0.722014; // 1/V, Vc = 2.2 V
parameter real sq_23 = 1.55826; // 1/V, Vc = 2.3 V
parameter real sq_24 = 2.16142; // 1/V, Vc = 2.4 V
parameter real sq_25 = 2.28454; // 1/V, Vc = 2.5 V
parameter real sq_26 = 2.28918; // 1/V, Vc = 2.6 V
parameter real sq_27 = 2.2986; // 1/V, Vc = 2.7 V
parameter real sq_28 = 2.29718; // 1/V, Vc = 2.8 V
parameter real sq_29 = 2.29706; // 1/V, Vc = 2.9 V
parameter real sq_30 = 2.29705; // 1/V, Vc = 3.0 V
parameter real sq_31 = 2.29705; // 1/V, Vc = 3.1 V
parameter real sq_32 = 2.29706; // 1/V, Vc = 3.2 V
parameter real sq_33 = 2.29706; // 1/V, Vc = 3.3 V
parameter real sq_34 = 2.29706; // 1/V, Vc = 3.4 V
parameter real sq_35 = 2.29706; // 1/V, Vc = 3.5 V
parameter real sq_36 = 2.29706; // 1/V, Vc = 3.6 V
