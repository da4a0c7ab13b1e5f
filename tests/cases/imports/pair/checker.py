from pair import reader


def judge(text):
    return text


def main(text):
    return reader.read(text)
