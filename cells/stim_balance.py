from dogstim.channel.balance import Balance, balance


def build():
    return balance(Balance(), "stim_balance")
