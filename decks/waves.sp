set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@
wrdata @WAVES@ @NODES@
