* grotile bench stimulus values, shared by the signoff decks and the CACE
* testbenches (no title line: this file is included).
* Cell bench: the write ramp runs the wordline from 0 to wl_over times VDD in t_ramp,
* after a reset of t_reset in which a hold of g_hold siemens sets the stored state.
.param wl_over=1.5
.param t_reset=20n
.param t_ramp=1u
.param t_edge=1n
.param g_hold=0.01
.param r_on=1m
.param r_hold=1k
.param r_off=1e16
* Bitline bench and precharge: PRE_N low for t_pre before the wordline rises.
.param t_pre=10n
