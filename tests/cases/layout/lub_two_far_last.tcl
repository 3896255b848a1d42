# Two N+ regions, the far one (25 um) last
load case -silent
box 0um 0um 2um 2um
paint psd
box 10um 0um 12um 2um
paint ndiff
box 25um 0um 27um 2um
paint ndiff
