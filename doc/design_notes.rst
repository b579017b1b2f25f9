=====================
gibfold design notes
=====================

1. Design failures and their fixes
==================================

Each entry gives what failed, its cause and the fix.

1.1 End pairs had no drive
--------------------------

The plan counted sixteen folder preamplifiers, but the balancing pairs of
folders 0 and 3 switch at transitions 66 and -2 and must be linear near the
ends of full scale, where they complete crossings 1 and 63. A pair held by a
fixed voltage cannot do that. Two more preamplifiers, on the ladder's end
pair (VREFP against VREFN and the reverse), now drive them, so the converter
has twenty folder preamplifiers and two coarse ones. The zc bench at tt with
no mismatch gave 0.070 LSB at crossing 1 and -0.071 LSB at crossing 63.

1.2 Bracketed device names cannot be probed
-------------------------------------------

ngspice cannot read operating-point parameters of devices whose names carry
a vector index, such as the division units XMD0P[15]. The trim bench
therefore reports the division units' drain-source voltage from node
voltages, and the saturation margin from the folder pair, its tail and the
preamplifier tail.

1.3 A sourced script must be a file of control lines
----------------------------------------------------

ngspice's shell command mangles backslashes, so the trim codes cannot be
written with printf from the deck. The adc bench writes them from Python as
a file whose first line is *ng_script, which source then runs as control
commands inside the stopped transient.

1.4 Icarus in d_cosim serves one analysis a process
---------------------------------------------------

A second analysis in the same ngspice process leaves the encoder with no
inputs. The adc bench therefore runs one transient, stopped after the trim
ramp and resumed for the sine after the trim codes are set.
