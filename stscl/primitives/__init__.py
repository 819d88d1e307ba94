"""The five primitives. Each module: a parameter record, check(), draw() -> Canvas."""
