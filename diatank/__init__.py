"""diatank: measurement code of the 2.4 GHz differential LC VCO."""
