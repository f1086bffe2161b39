* deck whose control section never ends
v1 a 0 1
.control
op
.end
