* Bank and tuning sources of the macro decks

* Three settings during the bank search, one setting in the run that follows it
.param code_a=3 code_b=3 code_c=3 vt_a=0.9 vt_b=0.9 vt_c=0.9 search=0
vtune tune_drive 0 pwl(0 {vt_a} 56n {vt_a} 56.2n {vt_b} 70n {vt_b} 70.2n {vt_c})
vbank0 bank0_drive 0 pwl(0 {vddd*(code_a-2*floor(code_a/2))} 56n {vddd*(code_a-2*floor(code_a/2))}
+ 56.2n {vddd*(code_b-2*floor(code_b/2))} 70n {vddd*(code_b-2*floor(code_b/2))} 70.2n {vddd*(code_c-2*floor(code_c/2))})
vbank1 bank1_drive 0 pwl(0 {vddd*(floor(code_a/2)-2*floor(code_a/4))} 56n {vddd*(floor(code_a/2)-2*floor(code_a/4))}
+ 56.2n {vddd*(floor(code_b/2)-2*floor(code_b/4))} 70n {vddd*(floor(code_b/2)-2*floor(code_b/4))}
+ 70.2n {vddd*(floor(code_c/2)-2*floor(code_c/4))})
vbank2 bank2_drive 0 pwl(0 {vddd*floor(code_a/4)} 56n {vddd*floor(code_a/4)} 56.2n {vddd*floor(code_b/4)}
+ 70n {vddd*floor(code_b/4)} 70.2n {vddd*floor(code_c/4)})

* Source impedance of the static pins
rtune tune_drive vtune_pin 1k
rbank0 bank0_drive bank0 1k
rbank1 bank1_drive bank1 1k
rbank2 bank2_drive bank2 1k

* Kick that starts the oscillation for the bank search
ikick_search xdut.qp xdut.qn pulse(0 {20m*search} 40n 20p 20p 30p 1)
