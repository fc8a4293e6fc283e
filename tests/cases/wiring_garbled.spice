* extracted netlist case with a capacitor of no number
C0 IN VSS ten
