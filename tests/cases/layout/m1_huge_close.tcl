# Metal1 12 um wide, a neighbour 0.50 um away over 12 um, beside it
load case -silent
box 0um 0um 12um 12um
paint metal1
box 12.5um 0um 13um 12um
paint metal1
