* BOND WIRE AND PIN
.subckt bond PIN DIE
lb PIN MID 1n
rb MID DIE 0.1
.ends bond
