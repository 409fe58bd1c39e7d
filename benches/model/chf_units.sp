Weyquad model, channel filter resistors and capacitors, at the corner and at 27 C

* The bench places one instance of each distinct resistor and capacitor of the filter between
* node drive and its own zero-volt source, which reads the current, and sets fch.

vdrive drive 0 dc 0 ac 1

.control
set num_threads=1

* AT THE CORNER
ac lin 1 $&fch $&fch
print all > corner.txt

* AT 27 C
* The CHF_TUNE code is found from the die at 27 C and 1.8 V, and only the temperature
* moves these passives.
option temp = 27
ac lin 1 $&fch $&fch
print all > trim.txt
.endc
.end
