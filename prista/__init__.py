"""PRISTA, a segmented resistor-string DAC generator for SKY130."""
