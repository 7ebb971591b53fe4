# nothing listed
