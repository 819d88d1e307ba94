"""STSCL / STSCL-SFB sizing for IHP SG13G2 from ngspice simulation.

Entry point: ``python -m sizing.run`` (called by ``make sizing``).
Method follows Tajalli, Alioto, Leblebici, "Improving power-delay
performance of ultra-low-power subthreshold SCL circuits", sections II-III.
"""
