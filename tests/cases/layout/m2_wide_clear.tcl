# Metal2 1 um wide, a neighbour 0.30 um away over 5 um
load case -silent
box 0um 0um 5um 1um
paint metal2
box 0um 1.3um 5um 1.6um
paint metal2
