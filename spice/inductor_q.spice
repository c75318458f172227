* Q of the four inductors of kuro_analog at 2.44 GHz. signoff sim --at inductor_q=5 sets another,
* and a command bench repeats it after its includes (kuro/spice.py), because this file comes after signoff's own line.
.param inductor_q = 10
