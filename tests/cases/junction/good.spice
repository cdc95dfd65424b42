* MN2's isolated p-well to its deep n-well, measured from pfga_spike.gds by layout/pwell.py
* p-well net in, deep n-well tied to out, area 33.496 um2, edge 27.860 um
xpw2dn xdut.in out pw2dn area=33.496 perim=27.860 leak={pw2dn_leak}
