* ------------------------------------------------------------------------------
* inputs.spice   Quiet differential input through 1 kohm a side
* ------------------------------------------------------------------------------

vinp  sigp   vss    dc 0.8 ac 0
vinn  sign   vss    dc 0.8 ac 0
rsp   sigp   inp    1k
rsn   sign   inn    1k
