# Metal1 12 um wide, a neighbour 0.65 um away over 12 um, beside it
load case -silent
box 0um 0um 12um 12um
paint metal1
box 12.65um 0um 13.15um 12um
paint metal1
