* lna_core, extracted by Magic
.subckt lna_core VDD VSS RFIN LNAOUT SW1 SW2 IREF
X0 LNAOUT__label4xt0 RFIN__label1xt0 VSS__label3xt0 VSS__label3xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X1 VSS__label3xt4 RFIN__label1xt2 LNAOUT__label4xt2 VSS__label3xt5 sky130_fd_pr__nfet_01v8_lvt ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X2 LNAOUT__label4xt1 gp VDD__label0xt0 VDD__label0xt1 sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X3 x1__a_15209_157t0 SW1__label5xt0 VSS__label3xt2 VSS__label3xt3 sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 RFIN__label1xt1 x1 sky130_fd_pr__cap_mim_m3_1 l=19.69 w=19.69
Rw0 RFIN RFIN__label1xn0 10
Rw1 RFIN__label1xn0 RFIN__label1xt0 20
Rw2 RFIN__label1xn0 RFIN__label1xt2 20
Rw3 RFIN RFIN__label1xt1 2.5
Rw4 VSS VSS__label3xt0 1.5
Rw5 VSS VSS__label3xt2 3
Rw6 LNAOUT LNAOUT__label4xt0 4
Rw7 x1 x1__a_15209_157t0 20
Rw8 SW1 SW1__label5xt0 1000
Cw0 RFIN__label1xt0 VSS 1e-15
Cw1 LNAOUT__label4xt0 VSS 2e-15
Cw2 x1 RFIN__label1xt1 3e-16
.ends lna_core
