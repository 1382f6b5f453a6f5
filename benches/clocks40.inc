* sample and hold phases at 40 MS/s: 25 ns period, 11.5 ns high, 1 ns gaps, 0.1 ns edges; the run opens in
* the sample phase, as at 20 MS/s
vphi1 phi1_ideal 0 pulse({vdd} 0 11.45n 0.1n 0.1n 13.4n 25n)
vphi2 phi2_ideal 0 pulse(0 {vdd} 12.45n 0.1n 0.1n 11.4n 25n)
