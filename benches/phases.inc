* Sampling and hold phases

* phases through 100 Ohm, 200 ps edges, starting in sampling
* 50% points: phi1 high from 0 to 48 ns, phi1a from 0 to 47 ns, phi2 from 50 to 98 ns of each period
vph1 ph1s 0 pulse({vdd} 0 47.9n 0.2n 0.2n 51.8n 100n)
vph1a ph1as 0 pulse({vdd} 0 46.9n 0.2n 0.2n 52.8n 100n)
vph2 ph2s 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 47.8n 100n)
rph1 ph1s phi1 100
rph1a ph1as phi1a 100
rph2 ph2s phi2 100
