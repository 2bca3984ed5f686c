* ==============================================================================
* pads.inc                      Pad capacitance on the analog pins
* ==============================================================================
* Pad, ESD and package, about 1 pF on each analog pin. Without it, vrefp
* behind its 10 ohm source stopped the solver with a timestep too small.
cpadrp vrefp     0 1p
cpadrn vrefn     0 1p
cpadcm vcm       0 1p
cpadib ibias_pin 0 1p
cpadip inp       0 1p
cpadin inn       0 1p
