"""Logic cells: thin compositions of the primitives on the double-height row (docs/row-architecture.md)."""
