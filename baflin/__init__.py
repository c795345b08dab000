"""Baflin: sizing and proof of a variable-gain LNA on SKY130."""
