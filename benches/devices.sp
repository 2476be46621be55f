* single-device on and off currents of the VIN domain's devices
* W = 1 um at four lengths; on: |Vgs| = |Vds| = vdd; off: Vgs = 0, |Vds| = vdd; corner and temperature set by the caller
* prints ion_n_lXXX, ioff_n_lXXX, ion_p_lXXX, ioff_p_lXXX (A for 1 um of width)

.param vdd=0.55

vsupply vdd 0 {vdd}

* nfet_01v8_lvt, each with its own ammeter
von_n015 vdd on_n015 0
xon_n015 on_n015 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
voff_n015 vdd off_n015 0
xoff_n015 off_n015 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
von_n035 vdd on_n035 0
xon_n035 on_n035 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
voff_n035 vdd off_n035 0
xoff_n035 off_n035 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
von_n050 vdd on_n050 0
xon_n050 on_n050 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
voff_n050 vdd off_n050 0
xoff_n050 off_n050 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
von_n100 vdd on_n100 0
xon_n100 on_n100 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.0 W=1 nf=1
voff_n100 vdd off_n100 0
xoff_n100 off_n100 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.0 W=1 nf=1

* pfet_01v8_lvt, each with its own ammeter
von_p035 on_p035 0 0
xon_p035 on_p035 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
voff_p035 off_p035 0 0
xoff_p035 off_p035 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
von_p050 on_p050 0 0
xon_p050 on_p050 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1
voff_p050 off_p050 0 0
xoff_p050 off_p050 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1
von_p100 on_p100 0 0
xon_p100 on_p100 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=1 nf=1
voff_p100 off_p100 0 0
xoff_p100 off_p100 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=1 nf=1

.control
op
echo "ion_n_l015 = $&von_n015#branch"
echo "ion_n_l035 = $&von_n035#branch"
echo "ion_n_l050 = $&von_n050#branch"
echo "ion_n_l100 = $&von_n100#branch"
echo "ioff_n_l015 = $&voff_n015#branch"
echo "ioff_n_l035 = $&voff_n035#branch"
echo "ioff_n_l050 = $&voff_n050#branch"
echo "ioff_n_l100 = $&voff_n100#branch"
echo "ion_p_l035 = $&von_p035#branch"
echo "ion_p_l050 = $&von_p050#branch"
echo "ion_p_l100 = $&von_p100#branch"
echo "ioff_p_l035 = $&voff_p035#branch"
echo "ioff_p_l050 = $&voff_p050#branch"
echo "ioff_p_l100 = $&voff_p100#branch"
.endc
.end
