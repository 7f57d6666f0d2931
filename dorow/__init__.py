"""dorow: SKY130 cells drawn once on 2.72 um rows, retargeted to 3.33 um rows, signed off."""
__version__ = "0.1.0"
