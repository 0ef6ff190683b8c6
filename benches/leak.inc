*-------------------------------------------------------------------------------
* leak.inc   DC current into in, as from a leaky electrode
*-------------------------------------------------------------------------------
* idc flows into in through 100 MOhm from a source at in's level plus
* idc x 100 MOhm. With idc = 0 the resistor is left out.
.param vleak=0.7
vleak leak_s 0 {vleak + idc*100meg}
rleak leak_s in {abs(idc) > 0 ? 100meg : 1e15}
