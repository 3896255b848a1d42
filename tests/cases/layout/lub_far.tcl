# N+ active 27 um from a tie
load case -silent
box 0um 0um 2um 2um
paint ndiff
box 27um 0um 29um 2um
paint psd
