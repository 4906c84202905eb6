* passives of the ota at one corner: rhigh, rxhigh and MIM, for zantrim size
.param vdd=1.8
vh h 0 dc 0.5
vx x 0 dc 0.5
vc c 0 dc 0 ac 1
xh h 0 0 sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
xx x 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=88.155 mult=1 m=1
xc c 0 sky130_fd_pr__cap_mim_m3_1 W=28.225 L=28.225 MF=1 m=1
.control
op
let rhigh = 0.5 / abs(i(vh))
let rxhigh = 0.5 / abs(i(vx))
echo "rhigh = $&rhigh"
echo "rxhigh = $&rxhigh"
ac lin 1 1meg 1meg
let mim = abs(imag(i(vc))) / (2 * pi * 1e6)
echo "mim = $&mim"
.endc
.end
