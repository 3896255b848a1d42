* Pair device K and threshold

* one pair device in triode, 20 mV across
vs s 0 {vdd - 0.3}
vds s d 0.02
vg s g 1.2
xm d g s s sg13_hv_pmos w=6.5u l=40u ng=1 m=1
.option method=gear reltol=1e-5
.control

* line fit of conductance over VSG = 1.2..2.0 V
destroy all
dc vg 1.2 2.0 0.05
let gds = -i(vds) / 0.02
let x = v(s) - v(g)
let n = length(gds)
let sx = (mean(x) * n)
let sy = (mean(gds) * n)
let sxx = (mean(x * x) * n)
let sxy = (mean(x * gds) * n)
let k = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let b = (sy - k * sx) / n
let vt = -b / k
let kua = k * 1e6
let kf = k
set kf = "$&kf"
set vt = "$&vt"
echo "k_ua_v2 = $&kua"
echo "vtp_v = $&vt"

* fall under the line at VSG = VCM
op
let vcm = v(s)
set vcm = "$&vcm"
alter vg dc = $vcm
op
let gcm = -i(vds) / 0.02
let fall = 100 * (1 - gcm / ($kf * ($vcm - $vt)))
echo "kfall_pct = $&fall"
.endc
.end
