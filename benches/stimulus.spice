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
* Bitline and pattern benches: PRE_N low for t_pre (1.63 ns to 1 mV at ss); the bitlines
* are sensed t_read after the wordline crosses VDD/2; a pattern cycle lasts t_cycle.
* t_fast is the edge of the benches' own switches and of the Liberty's fastest slew.
.param t_pre=2n
.param t_fast=100p
.param t_read=2n
.param t_cycle=5n
* PRE_N's and the wordlines' ramps, rail to rail: each has the 10-90 % time of a drawn driver
* on the extracted 16x16 at ff, the fastest corner (PRE_N the timer's inverter of 16 / 8 um,
* a wordline one of 8 / 4 um; 243, 259, 266 and 256 ps, from benches/probes/driver_edges.toml)
.param t_pre_fall=304p
.param t_pre_rise=324p
.param t_wl_rise=332p
.param t_wl_fall=320p
* Pattern benches: a write driver's on-resistance, that of a pfet_g5v0d10v5 of W 4 um,
* L 0.5 um at ss and 85 degC with 0.1 V across it (2.18 kOhm; the nfet of W 2 um pulls
* down with 1.44 kOhm), from benches/probes/driver_on.spice
.param r_drive=2.2k
