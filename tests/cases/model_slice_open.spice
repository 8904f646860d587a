* the slice subcircuit never ends
.subckt slice SAE ISO
C1 SAE ISO 1f
