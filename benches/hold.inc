* Hold-phase fixture: sh with its sources, loads and DC holders
.include $ROOT/spice/sh.spice

xdut vdd 0 vinp vinn voutp voutn vcm vcm_top phi1 phi1a phi2 trim0 trim1 trim2 trim3 itest sh
.include $ROOT/benches/hold_sources.inc
