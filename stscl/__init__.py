"""nimble-tail: STSCL cell library for IHP SG13G2, drawn with klayout.db."""
