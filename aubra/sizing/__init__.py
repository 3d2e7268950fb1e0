"""Sizing of the Aubra front end: device tables and the models of its stages."""
