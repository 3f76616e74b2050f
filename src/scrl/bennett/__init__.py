"""Bennett rows: logic levels, placement constraints and the gate-level clock check."""
