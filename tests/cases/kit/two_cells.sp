* Two small cells in the kit's layout: parasitics first, then the cell

.subckt PM_INVa%A vss 2 1
c1 1 vss 0.0005f $X=0.081 $Y=0.135
r1 2 1 5.2 $w=1.3e-08 $l=2.25e-08 $layer=M1 $thickness=3.6e-08
+ $X=0.081 $Y=0.1245 $X2=0.081 $Y2=0.135
.ends

.SUBCKT PM_INVa%Y vss 3 4 1
c1 1 vss 0.0007f $X=0.135 $Y=0.135
r1 3 1 1e-05 $l=2.9e-08 $X=0.135 $Y=0.2025 $X2=0.135 $Y2=0.135
r2 4 1 1e-05 $l=2.9e-08 $X=0.135 $Y=0.0675 $X2=0.135 $Y2=0.135
.ENDS

.subckt PM_INVb%A vss 2 1
c1 1 vss 0.0009f $X=0.081 $Y=0.135
.ends

*
.SUBCKT INVa VSS VDD
+ A Y
*
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2
+ W=5.4e-08 $X=0.071 $Y=0.189
m2 N_M0_d N_M2_g VSS VSS nmos_rvt L=2e-08
+ w = 2.7e-08 nfin=1 $X=0.125
+ $Y=0.027

x_PM_INVa%A vss A N_M0_g
+ PM_INVa%A
x_PM_INVa%Y vss N_M0_d N_M1_d Y pm_inva%y
cc_1 N_M0_g Y 0.0001f $X=0.081 $Y=0.135
.ENDS

.subckt INVb VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.027
M1 Y N_M0_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.189
x_PM_INVb%A vss A N_M0_g PM_INVb%A
.ends
