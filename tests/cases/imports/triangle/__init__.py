"""Three modules in a circle, each joined by another form of import."""
