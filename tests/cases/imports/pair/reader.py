def read(text):
    from pair import checker as switch
    return switch.judge(text)
