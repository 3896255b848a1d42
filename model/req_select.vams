// Req and square term on both sides of Vc, typed out by model/req_table.tcl
case (k)
    0: begin r_lo = req_00; r_hi = req_01; a_lo = sq_00; a_hi = sq_01; end
    1: begin r_lo = req_01; r_hi = req_02; a_lo = sq_01; a_hi = sq_02; end
    2: begin r_lo = req_02; r_hi = req_03; a_lo = sq_02; a_hi = sq_03; end
    3: begin r_lo = req_03; r_hi = req_04; a_lo = sq_03; a_hi = sq_04; end
    4: begin r_lo = req_04; r_hi = req_05; a_lo = sq_04; a_hi = sq_05; end
    5: begin r_lo = req_05; r_hi = req_06; a_lo = sq_05; a_hi = sq_06; end
    6: begin r_lo = req_06; r_hi = req_07; a_lo = sq_06; a_hi = sq_07; end
    7: begin r_lo = req_07; r_hi = req_08; a_lo = sq_07; a_hi = sq_08; end
    8: begin r_lo = req_08; r_hi = req_09; a_lo = sq_08; a_hi = sq_09; end
    9: begin r_lo = req_09; r_hi = req_10; a_lo = sq_09; a_hi = sq_10; end
    10: begin r_lo = req_10; r_hi = req_11; a_lo = sq_10; a_hi = sq_11; end
    11: begin r_lo = req_11; r_hi = req_12; a_lo = sq_11; a_hi = sq_12; end
    12: begin r_lo = req_12; r_hi = req_13; a_lo = sq_12; a_hi = sq_13; end
    13: begin r_lo = req_13; r_hi = req_14; a_lo = sq_13; a_hi = sq_14; end
    14: begin r_lo = req_14; r_hi = req_15; a_lo = sq_14; a_hi = sq_15; end
    15: begin r_lo = req_15; r_hi = req_16; a_lo = sq_15; a_hi = sq_16; end
    16: begin r_lo = req_16; r_hi = req_17; a_lo = sq_16; a_hi = sq_17; end
    17: begin r_lo = req_17; r_hi = req_18; a_lo = sq_17; a_hi = sq_18; end
    18: begin r_lo = req_18; r_hi = req_19; a_lo = sq_18; a_hi = sq_19; end
    19: begin r_lo = req_19; r_hi = req_20; a_lo = sq_19; a_hi = sq_20; end
    20: begin r_lo = req_20; r_hi = req_21; a_lo = sq_20; a_hi = sq_21; end
    21: begin r_lo = req_21; r_hi = req_22; a_lo = sq_21; a_hi = sq_22; end
    22: begin r_lo = req_22; r_hi = req_23; a_lo = sq_22; a_hi = sq_23; end
    23: begin r_lo = req_23; r_hi = req_24; a_lo = sq_23; a_hi = sq_24; end
    24: begin r_lo = req_24; r_hi = req_25; a_lo = sq_24; a_hi = sq_25; end
    25: begin r_lo = req_25; r_hi = req_26; a_lo = sq_25; a_hi = sq_26; end
    26: begin r_lo = req_26; r_hi = req_27; a_lo = sq_26; a_hi = sq_27; end
    27: begin r_lo = req_27; r_hi = req_28; a_lo = sq_27; a_hi = sq_28; end
    28: begin r_lo = req_28; r_hi = req_29; a_lo = sq_28; a_hi = sq_29; end
    29: begin r_lo = req_29; r_hi = req_30; a_lo = sq_29; a_hi = sq_30; end
    30: begin r_lo = req_30; r_hi = req_31; a_lo = sq_30; a_hi = sq_31; end
    31: begin r_lo = req_31; r_hi = req_32; a_lo = sq_31; a_hi = sq_32; end
    32: begin r_lo = req_32; r_hi = req_33; a_lo = sq_32; a_hi = sq_33; end
    33: begin r_lo = req_33; r_hi = req_34; a_lo = sq_33; a_hi = sq_34; end
    34: begin r_lo = req_34; r_hi = req_35; a_lo = sq_34; a_hi = sq_35; end
    35: begin r_lo = req_35; r_hi = req_36; a_lo = sq_35; a_hi = sq_36; end
    default: begin r_lo = req_35; r_hi = req_36; a_lo = sq_35; a_hi = sq_36; end
endcase
