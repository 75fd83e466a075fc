cycle cost case: cheap_long
.option acct
.tran 200p 200.0000n
.meas tran bits_read param=96
.end
