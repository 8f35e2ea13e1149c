"""capshare: fully differential switched-capacitor front ends on SKY130 (sky130A)."""
