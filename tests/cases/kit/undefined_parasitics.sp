* INVa instantiates parasitics that the file lacks

.subckt PM_INVa%A vss 2 1
c1 1 vss 0.0005f $X=0.081 $Y=0.135
.ends

.subckt INVa VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
x_PM_INVa%A vss A N_M0_g PM_INVa%A
x_PM_INVa%Y vss Y N_M0_d PM_INVa%Y
.ends
