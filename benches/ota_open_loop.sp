* ota open-loop gain

* supplies and bias
vdd vdd 0 {vdd}
iref vdd iota dc 100n
vcm cm 0 dc 0.6

* loop closed for DC only, opened for AC by the choke and the bypass
xdut vdd 0 inp inn out iota ota
vin inp cm dc 0 ac 1
lfb out inn 1e12
cfb inn cm 1
cload out 0 2.5p

.control
set num_threads=1
save out
op
print v(out)
ac dec 10 1 100meg
meas ac a_ol_db find vdb(out) at=10
meas ac f_unity when vdb(out)=0
print a_ol_db f_unity
.endc

.end
