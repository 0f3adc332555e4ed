* otra_mc: p to n gain difference and input offset current of one OTRA at one mismatch sample

.include bias.inc
.include positions.inc
.include servo.inc

* SUPPLY
Vdd vdd 0 {vdd}

* POSITION
* One instance only, so each run is one sample of one OTRA; OTRA2 drives the heaviest load.
Xotra2 vmid next ibn1 ibp1 vdd otra_servo rload={rload_otra2}

* Both figures keep their sign, because the sigma rows take the spread about the mean.
.control
set numdgt=10

* OFFSET
* INP carries no DC current, so the servo current into INN is the input offset current.
op
let ios_na = 1e9 * i(v.xotra2.vservo)
print ios_na

* GAIN DIFFERENCE AT 1 MHZ
alter @i.xotra2.ip[acmag] = 1
ac lin 1 1meg 1meg
set from_inp = $curplot
alter @i.xotra2.ip[acmag] = 0
alter @i.xotra2.in[acmag] = 1
ac lin 1 1meg 1meg
let gain_diff_pct = 100 * (mag({$from_inp}.v(xotra2.out)) / mag(v(xotra2.out)) - 1)
print gain_diff_pct
.endc

.end
