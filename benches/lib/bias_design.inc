* the bias current that hb_bias is designed to give at this run's temperature and resistor corner
* a replica of its resistor xr1 carries 100 mv, and btemp gives the run's temperature in kelvin
vreplica replica 0 dc 0.1
xreplica replica 0 0 sky130_fd_pr__res_high_po w=1 l=37
btemp kelvin 0 v=temper+273.15
