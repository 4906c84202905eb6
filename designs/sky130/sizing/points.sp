* one operating point per device of the first SKY130 sizes, tt, 27 C
.include header.sp
.temp 27
vdd vdd 0 1.8

* M1, 24uA
vg_m1 g_m1 0 0.8910
vd_m1 d_m1 0 1.2200
xm1 d_m1 g_m1 vdd vdd sky130_fd_pr__pfet_01v8 W=192 L=0.5 nf=96

* M5, 48uA
vg_m5 g_m5 0 0.7550
vd_m5 d_m5 0 1.3000
xm5 d_m5 g_m5 vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=24

* M3, 25uA
vg_m3 g_m3 0 0.9720
vd_m3 d_m3 0 0.7700
xm3 d_m3 g_m3 0 0 sky130_fd_pr__nfet_01v8 W=12 L=10 nf=6

* MD1, 25uA
vg_md1 g_md1 0 0.9720
vd_md1 d_md1 0 0.9720
xmd1 d_md1 g_md1 0 0 sky130_fd_pr__nfet_01v8 W=12 L=10 nf=6

* M6, 60uA
vg_m6 g_m6 0 0.7640
vd_m6 d_m6 0 0.4490
xm6 d_m6 g_m6 0 0 sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6

* M7, 60uA
vg_m7 g_m7 0 0.7610
vd_m7 d_m7 0 0.4500
xm7 d_m7 g_m7 vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=0.5 nf=30

* ME1, 24uA
vg_me1 g_me1 0 0.8480
vd_me1 d_me1 0 1.4100
xme1 d_me1 g_me1 vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=0.5 nf=48

* MET1, 24uA
vg_met1 g_met1 0 0.7540
vd_met1 d_met1 0 1.3300
xmet1 d_met1 g_met1 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=12

* MB1, 10uA
vg_mb1 g_mb1 0 0.6400
vd_mb1 d_mb1 0 0.6400
xmb1 d_mb1 g_mb1 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=10

* MB3, 10uA
vg_mb3 g_mb3 0 0.7590
vd_mb3 d_mb3 0 0.7590
xmb3 d_mb3 g_mb3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=5

* MB4, 1uA
vg_mb4 g_mb4 0 0.6380
vd_mb4 d_mb4 0 0.9000
xmb4 d_mb4 g_mb4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1

* MDR, 1uA
vg_mdr g_mdr 0 0.7950
vd_mdr d_mdr 0 0.7950
xmdr d_mdr g_mdr vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=4 nf=16

* MU0, 0.0625uA
vg_mu0 g_mu0 0 0.7950
vd_mu0 d_mu0 0 1.0000
xmu0 d_mu0 g_mu0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1

.control
op
set width=220
show m : id vgs vds vdsat gm gds cgg
.endc
.end
