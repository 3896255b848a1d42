# N+ active 17 um from a tie
load case -silent
box 0um 0um 2um 2um
paint ndiff
box 17um 0um 19um 2um
paint psd
