"""groundwork-agc: SKY130 layout primitives and a linear-in-dB AGC loop"""

__version__ = "0.0.1"
