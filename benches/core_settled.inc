*-------------------------------------------------------------------------------
* core_settled.inc
* Operating-point start for the core alone, instance XCORE
*-------------------------------------------------------------------------------
* The PTAT cell's settled values at tt, which keep the solver off the cell's
* zero-current state. The extracted core found no operating point without them
* at ff_hot in the core's S-parameter bench and at ss_cold in the model's pair
* decks, and none at ff_cold with the rest of the core set as well.
.nodeset v(xcore.na)=0.77 v(xcore.pg)=0.94 v(xcore.ne)=0.075 v(xcore.nsd)=1.07
.options rshunt=1e12
