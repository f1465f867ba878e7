"""nazap: characterization kit for pad-protection blocks on SKY130 (ngspice)."""

__version__ = "0.1.0"
