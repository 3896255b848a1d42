// Req on both sides of Vc, typed out by model/req_table.tcl
case (k)
    0: begin r_lo = req_00; r_hi = req_01; end
    1: begin r_lo = req_01; r_hi = req_02; end
    2: begin r_lo = req_02; r_hi = req_03; end
    3: begin r_lo = req_03; r_hi = req_04; end
    4: begin r_lo = req_04; r_hi = req_05; end
    5: begin r_lo = req_05; r_hi = req_06; end
    6: begin r_lo = req_06; r_hi = req_07; end
    7: begin r_lo = req_07; r_hi = req_08; end
    8: begin r_lo = req_08; r_hi = req_09; end
    9: begin r_lo = req_09; r_hi = req_10; end
    10: begin r_lo = req_10; r_hi = req_11; end
    11: begin r_lo = req_11; r_hi = req_12; end
    12: begin r_lo = req_12; r_hi = req_13; end
    13: begin r_lo = req_13; r_hi = req_14; end
    14: begin r_lo = req_14; r_hi = req_15; end
    15: begin r_lo = req_15; r_hi = req_16; end
    16: begin r_lo = req_16; r_hi = req_17; end
    17: begin r_lo = req_17; r_hi = req_18; end
    18: begin r_lo = req_18; r_hi = req_19; end
    19: begin r_lo = req_19; r_hi = req_20; end
    20: begin r_lo = req_20; r_hi = req_21; end
    21: begin r_lo = req_21; r_hi = req_22; end
    22: begin r_lo = req_22; r_hi = req_23; end
    23: begin r_lo = req_23; r_hi = req_24; end
    24: begin r_lo = req_24; r_hi = req_25; end
    25: begin r_lo = req_25; r_hi = req_26; end
    26: begin r_lo = req_26; r_hi = req_27; end
    27: begin r_lo = req_27; r_hi = req_28; end
    28: begin r_lo = req_28; r_hi = req_29; end
    29: begin r_lo = req_29; r_hi = req_30; end
    30: begin r_lo = req_30; r_hi = req_31; end
    31: begin r_lo = req_31; r_hi = req_32; end
    32: begin r_lo = req_32; r_hi = req_33; end
    33: begin r_lo = req_33; r_hi = req_34; end
    34: begin r_lo = req_34; r_hi = req_35; end
    35: begin r_lo = req_35; r_hi = req_36; end
    default: begin r_lo = req_35; r_hi = req_36; end
endcase
