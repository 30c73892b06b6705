* ratings: every MOSFET's terminal voltages through the channel's transitions
.include ../spice/channel.spice
.include fixture.spice

xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel

* events, each at 2 us
*   1  two full-scale hits 18 us apart, the second of which takes the CSA out of range
*   2  ten times full scale into in
*   3  ten times full scale out of in
*   4  hg switches to the run's gain from the other one
*   5  supply ramp from 0 to 1.9 V in 10 us, the top of the supply range at every corner
* Low gain takes its two hits at Cd = 0.5 pF, where the CSA step per charge is largest.
.param event=1 start=2u
.param full_scale={hg > 0.5 ? 40f : 208f}
.param cd={event == 1 && hg < 0.5 ? 0.5p : 4p}
.param hit_charge={event == 1 ? full_scale : event == 2 ? 10 * full_scale : event == 3 ? -10 * full_scale : 0}
.param second_charge={event == 1 ? full_scale : 0}
iq 0 in pulse(0 {hit_charge / 1n} {start} 0.1n 0.1n 0.9n 1)
iq_second 0 in pulse(0 {second_charge / 1n} {start + 18u} 0.1n 0.1n 0.9n 1)
.param hg_from={event == 4 ? 1 - hg : hg} hg_at={start}
.param supply_start={event == 5 ? 0 : vdd} supply_end={event == 5 ? 1.9 : vdd} ramp={event == 5 ? 10u : 1n}
vstrobe strobe_level 0 dc 0

* Gear integration, because trapezoidal steps across a fast logic edge leave the floating node
* between two stacked devices ringing at several volts, which no circuit does.
.options method=gear

* The record runs past the end of the longest freeze (18 ms at ss_cold), so the timers' own edges
* are in it. Every node is written, since the post reads each device's terminals.
.control
set num_threads=1
set filetype=binary
tran 10n 25m 0 20u
write ratings.raw
.endc
.end
