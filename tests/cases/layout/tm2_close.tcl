# TopMetal2 6 um wide, 60 um long, a neighbour 4 um away
load case -silent
box 0um 0um 60um 6um
paint metal7
box 0um 10um 60um 12um
paint metal7
