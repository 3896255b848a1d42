* Resistor sample
vrs rsa 0 0.1
xrs rsa 0 0 rhigh w=1u l=44u m=1 b=0
