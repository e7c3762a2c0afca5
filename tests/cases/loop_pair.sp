* ============================================================================
* loop_pair.sp      Common-mode and differential loops on two lines
* ============================================================================

* ----------------------------------------------------------------------------
* Two lines, each broken by a probe pair
* ----------------------------------------------------------------------------

* The common mode of the two input sides drives an inverting gain of 1000
* behind poles at 1000 and 1e6 rad/s, the difference a gain of 400 behind
* poles at 1000 and 1e5 rad/s. Each line has a 10k output resistance and a
* 10k input, so each loop is loaded by half, as in loop_ideal.sp.

BCM     cmgain  0       v = -1000*(v(b1) + v(b2))/2      ; common-mode gain
RCM1    cmgain  cm1     1k                               ; with CCM1, 1000 rad/s
CCM1    cm1     0       1u
BCMBUF  cmbuf   0       v = v(cm1)                       ; isolates the poles
RCM2    cmbuf   cm2     1k                               ; with CCM2, 1e6 rad/s
CCM2    cm2     0       1n
BDM     dmgain  0       v = -400*(v(b1) - v(b2))/2       ; differential gain
RDM1    dmgain  dm1     1k                               ; with CDM1, 1000 rad/s
CDM1    dm1     0       1u
BDMBUF  dmbuf   0       v = v(dm1)
RDM2    dmbuf   dm2     1k                               ; with CDM2, 1e5 rad/s
CDM2    dm2     0       10n
BOUT1   drive1  0       v = v(cm2) + v(dm2)              ; line 1 driver
BOUT2   drive2  0       v = v(cm2) - v(dm2)              ; line 2 driver
ROUT1   drive1  a1      10k
ROUT2   drive2  a2      10k
VLOOP1  a1      b1      dc 0 ac 0
ILOOP1  0       b1      dc 0 ac 0
VLOOP2  a2      b2      dc 0 ac 0
ILOOP2  0       b2      dc 0 ac 0
RIN1    b1      0       10k
RIN2    b2      0       10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* common mode: half the sum, as in the stability bench
alter vloop1 acmag = 1
alter vloop2 acmag = 1
ac dec 100 1 1e8
let side_a = (v(a1) + v(a2))/2
let side_b = (v(b1) + v(b2))/2
wrdata cm_phase1_voltage.txt side_a side_b
alter vloop1 acmag = 0
alter vloop2 acmag = 0
alter iloop1 acmag = 1
alter iloop2 acmag = 1
ac dec 100 1 1e8
let probe = (i(vloop1) + i(vloop2))/2
wrdata cm_phase1_current.txt probe

* differential: half the difference
alter iloop1 acmag = 0
alter iloop2 acmag = 0
alter vloop1 acmag = 1
alter vloop2 acmag = -1
ac dec 100 1 1e8
let side_a = (v(a1) - v(a2))/2
let side_b = (v(b1) - v(b2))/2
wrdata dm_phase1_voltage.txt side_a side_b
alter vloop1 acmag = 0
alter vloop2 acmag = 0
alter iloop1 acmag = 1
alter iloop2 acmag = -1
ac dec 100 1 1e8
let probe = (i(vloop1) - i(vloop2))/2
wrdata dm_phase1_current.txt probe
.endc

.end
