cycle cost case: short
.option acct
.tran 200p 100.0000n
.meas tran bits_read param=16
.end
