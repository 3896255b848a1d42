# Two N+ regions, the far one (25 um) first
load case -silent
box 0um 0um 2um 2um
paint ndiff
box 15um 0um 17um 2um
paint ndiff
box 25um 0um 27um 2um
paint psd
