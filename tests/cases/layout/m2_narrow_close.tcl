# Metal2 0.30 um wide lines 0.22 um apart: narrow, so no wide-line rule
load case -silent
box 0um 0um 5um 0.3um
paint metal2
box 0um 0.52um 5um 0.82um
paint metal2
