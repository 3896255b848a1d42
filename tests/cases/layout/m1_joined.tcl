# Metal1 2 um wide in three pieces: the middle one juts out, so the pieces face across no gap
load case -silent
box 0um 0um 2um 0.7um
paint metal1
box -0.1um 0.7um 2um 0.85um
paint metal1
box 0um 0.85um 2um 1.7um
paint metal1
