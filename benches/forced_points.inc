* ==============================================================================
* forced_points.inc            Time points through every clock edge
* ==============================================================================
* The kit's PSP103 has no voltage limiting, so a time step that spans a latch
* decision (the StrongARM, the SR latch, the divider latches of the clock
* phases) lets Newton run away to a NaN or settle on a wrong state. These
* sources drive nothing. Their corners put a time point every 100 ps for 3 ns
* after every clock edge, rising and falling. The including deck defines tclk
* and starts its clock's first rising edge at 0.5*tclk, as every bench does.
vforce0 force0 0 pulse(0 1 {0.5*tclk}       100p 100p 100p {0.5*tclk})
vforce1 force1 0 pulse(0 1 {0.5*tclk+0.3n}  100p 100p 100p {0.5*tclk})
vforce2 force2 0 pulse(0 1 {0.5*tclk+0.6n}  100p 100p 100p {0.5*tclk})
vforce3 force3 0 pulse(0 1 {0.5*tclk+0.9n}  100p 100p 100p {0.5*tclk})
vforce4 force4 0 pulse(0 1 {0.5*tclk+1.2n}  100p 100p 100p {0.5*tclk})
vforce5 force5 0 pulse(0 1 {0.5*tclk+1.5n}  100p 100p 100p {0.5*tclk})
vforce6 force6 0 pulse(0 1 {0.5*tclk+1.8n}  100p 100p 100p {0.5*tclk})
vforce7 force7 0 pulse(0 1 {0.5*tclk+2.1n}  100p 100p 100p {0.5*tclk})
vforce8 force8 0 pulse(0 1 {0.5*tclk+2.4n}  100p 100p 100p {0.5*tclk})
vforce9 force9 0 pulse(0 1 {0.5*tclk+2.7n}  100p 100p 100p {0.5*tclk})
