"""Rule decks of the project"""
