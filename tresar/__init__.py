"""Tresar design code: redundancy search, bench measurements and, later, the trim."""
