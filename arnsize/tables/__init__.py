"""gm/ID tables"""

FORMAT = 1


class TableError(Exception):
    pass
