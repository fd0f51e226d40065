"""Arimul: a regulator specification in YAML to a sized, drawn, extracted and characterised block on SKY130.

First block: the capacitor-multiplier LDO after "Design of an LDO with capacitor multiplier", Journal of
Semiconductors 31(7), 2010 (here "the paper"). All quantities inside the package are SI units.
"""

__version__ = "0.1.0"
