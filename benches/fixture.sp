* ------------------------------------------------------------------------------
* fixture.sp: channel under test on ideal supplies
* ------------------------------------------------------------------------------
* The including deck drives in and qinj, and sets the parameters that
* dut.sp lists.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vdvdd dvdd 0 {dvdd}

.include dut.sp
