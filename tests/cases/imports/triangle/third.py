def later():
    from triangle.first import VALUE
    return VALUE
