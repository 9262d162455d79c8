"""Benches, measurements and the phase-domain model of gelid-quad."""
