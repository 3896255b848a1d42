# Plot configuration

# The sign-off's configuration with the plot decks as benches of their own
puts {include = "signoff/dalvane.toml"}
puts {name = "dalvane_plots"}
foreach {name deck post} {
    plot_ztvc    plots/ztvc.sp   ""
    plot_thd     plots/thdzt.sp  "tclsh meas/thd.tcl"
    plot_noise   plots/noise.sp  ""
    plot_wake    benches/wake.sp "tclsh meas/settle.tcl"
    plot_loop    plots/loop.sp   ""
    plot_thdamp  plots/thdamp.sp "tclsh meas/thd.tcl"
    plot_acquire plots/acquire.sp "tclsh meas/settle.tcl -stem acquire"
} {
    puts ""
    puts {[[bench]]}
    puts "name = \"$name\""
    puts "deck = \"$deck\""
    if {$post ne ""} { puts "post = \"$post\"" }
}
