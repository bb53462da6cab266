class LayoutError(ValueError):
    """A design that the layout can't draw; one line, which bobtau layout prefixes with the design file."""
