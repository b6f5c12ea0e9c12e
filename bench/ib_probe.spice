* one lone diode unit at the nominal 62.5 nA, against which Ib is read from vd2; extracted
* devices are renumbered, so the array's own collector current cannot be probed by name, and
* under mismatch the lone unit draws its own area error, about 10% of the reading
iunit 0 vunit 62.5n
xunit vunit vunit 0 0 npn13G2 Nx=1 selft=0
