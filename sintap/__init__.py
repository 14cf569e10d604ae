"""sintap: measurement, estimation and table code for the sintap 2.4 GHz LC VCO."""
