trim DAC steps at the carries of bits 4 to 6 on the integrator, input shorted
.param tclk=312.5n tramp=1u tfirst={6.5*tclk}
.include benches/trim_carry_codes.inc
.param tstop={tfirst + trim_clocks*tclk}

* Each step is a 0.3 mV change of the output over one clock, while reltol 1e-3 lets the outputs
* err by about 0.6 mV: at ff_cold one clock of code 126 read 0.3 mV off. 1e-4 holds the steps.
.option reltol=1e-4 klu

.include benches/trim_circuit.inc

.control
tran 1n $&tstop 0 10n
linearize v(clk) v(rst0) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(clk) v(rst0) v(outp) v(outn)
.endc
.csparam tstop={tstop}
.end
