* Inner probes of the core for the settle bench, bench-only. A node is xota.n1a in the core's
* schematic and xota_n1a once the core is extracted, so each is tied by a 0 V source from both of
* its names to a bench node pr_*. A name that the netlist lacks is a node of its own, tied to
* nothing else, and 1 TOhm (1 pA at 1 V) holds a bench node at 0 V when the netlist has the node
* under neither name; the deck then prints no figure of that node.
vpr_n1a_s xdut.xcore.xota.n1a pr_n1a 0
vpr_n1a_e xdut.xcore.xota_n1a pr_n1a 0
rpr_n1a pr_n1a 0 1e12
vpr_n1b_s xdut.xcore.xota.n1b pr_n1b 0
vpr_n1b_e xdut.xcore.xota_n1b pr_n1b 0
rpr_n1b pr_n1b 0 1e12
vpr_n2a_s xdut.xcore.xota.n2a pr_n2a 0
vpr_n2a_e xdut.xcore.xota_n2a pr_n2a 0
rpr_n2a pr_n2a 0 1e12
vpr_n2b_s xdut.xcore.xota.n2b pr_n2b 0
vpr_n2b_e xdut.xcore.xota_n2b pr_n2b 0
rpr_n2b pr_n2b 0 1e12
vpr_nda_s xdut.xcore.xota.nda pr_nda 0
vpr_nda_e xdut.xcore.xota_nda pr_nda 0
rpr_nda pr_nda 0 1e12
vpr_ndb_s xdut.xcore.xota.ndb pr_ndb 0
vpr_ndb_e xdut.xcore.xota_ndb pr_ndb 0
rpr_ndb pr_ndb 0 1e12
