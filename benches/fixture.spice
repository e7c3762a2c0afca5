* ============================================================================
* fixture.spice      Supplies, bias, loads and C_HP around jolt_lead
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* supply_start = 0 ramps every supply from zero in 10 us.
VDD       VDD     0       pwl(0 {vdd*supply_start} 10u {vdd})
* The bias source has its own supply, so that i(VDD) is the IP's alone.
VBIASSUP  BIASSUP 0       pwl(0 {vdd*supply_start} 10u {vdd})
IBIAS     BIASSUP IBIAS   1u
* output resistance of the bench source and the pin's capacitance
RBIAS     BIASSUP IBIAS   100meg
CBIAS     IBIAS   0       2p
VREFSRC   VREFS   0       pwl(0 {vdd*supply_start/2} 10u {vdd/2})
RREF      VREFS   VREF    1k

* ----------------------------------------------------------------------------
* Off-chip servo capacitor and loads
* ----------------------------------------------------------------------------
CHP       CHPP    CHPSHIFT {chp}
* servo_preset unless settled_start.ngs gives it a step, which moves the
* voltage at the C_HP pins without moving the charge of CHP; a preset near
* the settled point lets the servo start at the ends of its range
.param servo_preset=0
VSHIFT    CHPSHIFT CHPN   pwl(0 {servo_preset} 1 {servo_preset})
* hold = 1 fixes the voltage across C_HP at chp_hold in an operating point
RHOLD     CHPP    CHPHOLD {1e15*(1-hold)+1}
VHOLD     CHPHOLD CHPN    {chp_hold}
CPINP     CHPP    0       5p
CPINN     CHPN    0       5p
CLOADP    VOUTP   0       5p
CLOADN    VOUTN   0       5p

* ----------------------------------------------------------------------------
* Electrode source resistance
* ----------------------------------------------------------------------------
RSRCP     VINPS   VINP    1k
RSRCN     VINNS   VINN    1k
RCLK      CLKS    CLK     1k

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* clock_low = clock_high = 1 holds phase 1, both 0 hold phase 2. Otherwise
* the clock sits in phase 2 until clock_start and runs from there.
VCLK      CLKA    0       pulse({vdd*clock_low} {vdd*clock_high} {clock_start} 20n 20n 24.98u 50u)

* zero unless settled_start.ngs gives it a waveform from 0 to 1, which adds
* a held phase 1 ahead of clock_start
EPHASE1   CLKS    CLKA    PHASE1  0       {vdd}
VPHASE1   PHASE1  0       pwl(0 0 1 0)

* ngspice now and then leaves out the breakpoint at the end of a clock edge,
* and its next step of up to 50 ns then crosses the whole edge. Newton
* diverges there, the MOS models overflow to NaN, and the run stops with
* "timestep too small". This source, loaded by a resistor only, keeps
* breakpoints of its own every 5 ns from 1 to 16 ns into every edge, since
* with trtol=20 a step of several nanoseconds inside the edge did the same.
VEDGE     EDGE    0       pulse(0 1 {clock_start+1n} 5n 5n 5n 25u)
REDGE     EDGE    0       1k

* The phase generator's delayed phases switch 43 to 60 ns after each clock
* edge over the corners, and the chopper lines and the servo chopper's nodes
* swing with them. A time step of 7 ns across them let Newton diverge to
* NaN at ss, so these sources, in series, put a breakpoint every 5 ns from
* 20 to 115 ns. They are idle while the clock is held. A repeating PWL
* source would be one line, but ngspice drops some of its breakpoints.
VCOMB1    COMB1   0       pulse(0 1 {clock_start+20n+10*(1-abs(clock_high-clock_low))} 5n 5n 5n 25u)
VCOMB2    COMB2   COMB1   pulse(0 1 {clock_start+40n+10*(1-abs(clock_high-clock_low))} 5n 5n 5n 25u)
VCOMB3    COMB3   COMB2   pulse(0 1 {clock_start+60n+10*(1-abs(clock_high-clock_low))} 5n 5n 5n 25u)
VCOMB4    COMB4   COMB3   pulse(0 1 {clock_start+80n+10*(1-abs(clock_high-clock_low))} 5n 5n 5n 25u)
VCOMB5    COMB5   COMB4   pulse(0 1 {clock_start+100n+10*(1-abs(clock_high-clock_low))} 5n 5n 5n 25u)
RCOMB     COMB5   0       1k

* The same breakpoints through the one edge of a held phase 1, which
* settled_start.ngs places: every 5 ns from 1 to 121 ns after the edge.
VONCE     ONCE    0       pulse(0 0 1 5n 5n 5n 20n 1)
RONCE     ONCE    0       1k

* The settled start takes steps of up to 2 us. In its first 0.4 ms the
* amplifier is still coming up from the transient operating point, and such
* steps let Newton diverge there, so this source puts a breakpoint every
* microsecond until then.
VGUARD    GUARD   0       pulse(0 1 0 1u 1u 1u 4u 100)
RGUARD    GUARD   0       1k

XDUT      VINP VINN VOUTP VOUTN VREF IBIAS CLK CHPP CHPN VDD 0 jolt_lead
