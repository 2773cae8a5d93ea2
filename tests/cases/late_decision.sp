StrongARM outputs from sources, for the late-decision check of the loop decks
.param clk_delay=50n
.param mark_last={clk_delay + 20n}
.csparam clocks=4
.csparam period=200n
.csparam supply=1.8
.csparam clk_start={clk_delay}

* OUTPUTS
* outp_n falls at the decision time after each CLK rise and returns at 100 ns. outn_n stays high
* but for a dip through half supply at the glitch time.
.subckt comparator_stub
Voutp outp_n 0 pulse(1.8 0 {clk_delay + ${decision}} 0.2n 0.2n {100n - ${decision}} 200n)
Voutn outn_n 0 pulse(1.8 0.5 {clk_delay + ${glitch}} 0.2n 0.2n 1n 200n)
.ends
xcomp comparator_stub

* LAST MARK
Vmark mark 0 pulse(0 1m {${mark_at}} 0.1n 0.1n 1n 200n)
Rmark mark 0 1k

.control
tran 0.5n 900n 0 5n
.endc
.include benches/late_decisions.spice
.end
