"""Placement, routing and the Magic script of the comparator's layout."""


class LayoutError(ValueError):
    pass
