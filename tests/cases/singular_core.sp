current into a capacitor only, so no dc solution exists
v1 1 0 1
i1 0 2 1u
c1 2 0 1p
.control
op
print v(1) v(2)
.endc
.end
