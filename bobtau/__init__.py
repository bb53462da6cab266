"""bobtau: sizes, draws and proves resistor-loaded common-source ring oscillators on SKY130."""

__version__ = "0.1.0"
