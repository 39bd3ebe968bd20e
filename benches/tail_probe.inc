* Tail probe, bench-only: the node is xota.vs1 in the core's schematic and xota_vs1 once the core
* is extracted. The two probes in series add both names, and the name that the netlist lacks is a
* node of its own that sits at ground, which each deck checks: one of v(tail_sch) and
* v(tail_probe) - v(tail_sch) must be near 0 V and the other above 0.1 V.
etail_sch tail_sch 0 xdut.xcore.xota.vs1 0 1
etail_ext tail_probe tail_sch xdut.xcore.xota_vs1 0 1
