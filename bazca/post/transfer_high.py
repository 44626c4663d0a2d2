from bazca.post.transfer import transfer

if __name__ == "__main__":
    transfer("high")
