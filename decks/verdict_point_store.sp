* The run keeps only its last time point, just before the event, and prints every node there for the decks of the
* points that share this history
tran {{step}} {{stop}} {{kept_from}} {{max_step}}
print all
