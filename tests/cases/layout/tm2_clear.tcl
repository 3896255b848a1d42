# TopMetal2 6 um wide, 60 um long, a neighbour 5.5 um away
load case -silent
box 0um 0um 60um 6um
paint metal7
box 0um 11.5um 60um 13.5um
paint metal7
