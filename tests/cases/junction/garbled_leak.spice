* a leakage that is neither a number nor the corner parameter
xpw2dn xdut.in out pw2dn area=33.496 perim=27.860 leak={leak}
