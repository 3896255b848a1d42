# Passives against the transistors

# The sign-off's configuration with two more corners: slow MOS with fast passives, and the reverse
puts {include = "signoff/dalvane.toml"}
puts {name = "dalvane_skew"}
foreach {name process vdd temp passives} {
    ss_passives_bcs ss 3.0 -20 bcs
    ff_passives_wcs ff 3.6 70 wcs
} {
    puts ""
    puts {[[corner]]}
    puts "name = \"$name\""
    puts "process = \"$process\""
    puts "vdd = $vdd"
    puts "temp = $temp"
    foreach key {res cap hbt} { puts "$key = \"$passives\"" }
}
